# MS so long that the cell needs more than 12 sites
[MD]
w = 420
l = 150
[MS]
w = 420
l = 4000
[MN]
w = 420
l = 150
[MP]
w = 840
l = 150
