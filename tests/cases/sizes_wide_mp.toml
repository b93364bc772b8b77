# MP too wide for the p-diffusion band below the rail
[MD]
w = 420
l = 150
[MS]
w = 420
l = 2000
[MN]
w = 420
l = 150
[MP]
w = 1000
l = 150
