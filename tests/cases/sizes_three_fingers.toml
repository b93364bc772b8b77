# MN with more fingers than the row draws
[MD]
w = 420
l = 150
[MS]
w = 420
l = 1500
source_area = 1_000_000
[MN]
w = 420
l = 150
fingers = 3
[MP]
w = 420
l = 150
