# MS length 2 nm off the 5 nm grid
[MD]
w = 420
l = 150
[MS]
w = 420
l = 2002
[MN]
w = 420
l = 150
[MP]
w = 840
l = 150
