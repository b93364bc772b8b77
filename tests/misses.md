# Listed misses

Test cases that fail and stay in without failing CI. None are listed yet.
