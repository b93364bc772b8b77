# MS source area below that of its contact region
[MD]
w = 420
l = 150
[MS]
w = 420
l = 1500
source_area = 100_000
[MN]
w = 420
l = 150
fingers = 2
[MP]
w = 420
l = 150
