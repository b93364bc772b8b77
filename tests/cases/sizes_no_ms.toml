# sizes file without the MS table
[MD]
w = 420
l = 150
[MN]
w = 420
l = 150
fingers = 2
[MP]
w = 420
l = 150
