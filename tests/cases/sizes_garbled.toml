# sizes file with a broken table header
[MD
w = 420
