# MD too narrow for a diffusion contact
[MD]
w = 200
l = 150
[MS]
w = 420
l = 2000
[MN]
w = 420
l = 150
[MP]
w = 840
l = 150
