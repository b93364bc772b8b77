# MS so long that the cell needs more than 11 sites
[MD]
w = 420
l = 150
[MS]
w = 420
l = 3000
source_area = 1_000_000
[MN]
w = 420
l = 150
fingers = 2
[MP]
w = 420
l = 150
