# sizes file without the MS table
[MD]
w = 420
l = 150
[MN]
w = 420
l = 150
[MP]
w = 840
l = 150
