# MN wider than MP
[MD]
w = 420
l = 150
[MS]
w = 420
l = 2000
[MN]
w = 640
l = 150
[MP]
w = 600
l = 150
