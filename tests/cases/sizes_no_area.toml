# MS without its source area
[MD]
w = 420
l = 150
[MS]
w = 420
l = 1500
[MN]
w = 420
l = 150
fingers = 2
[MP]
w = 420
l = 150
