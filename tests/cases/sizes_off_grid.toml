# MS length 2 nm off the 5 nm grid
[MD]
w = 420
l = 150
[MS]
w = 420
l = 1502
source_area = 1_000_000
[MN]
w = 420
l = 150
fingers = 2
[MP]
w = 420
l = 150
