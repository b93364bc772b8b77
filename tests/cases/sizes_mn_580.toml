# MN at 580 nm: one contact row, the widest nmos whose li1 keeps li.3
[MD]
w = 420
l = 150
[MS]
w = 420
l = 1500
source_area = 1_000_000
[MN]
w = 580
l = 150
fingers = 2
[MP]
w = 420
l = 150
