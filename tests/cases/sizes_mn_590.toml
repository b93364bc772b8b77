# MN at 590 nm: two contact rows run li1 within li.3 of the rail and the gate contacts
[MD]
w = 420
l = 150
[MS]
w = 420
l = 1500
source_area = 1_000_000
[MN]
w = 590
l = 150
fingers = 2
[MP]
w = 420
l = 150
