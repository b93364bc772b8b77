# Listed misses

Test cases that fail and stay in without failing CI, and faults found in
files this project cannot change.

| where | what fails | found by |
|---|---|---|
| ../shared/design-review.md D6, ../shared/architecture.md 10.2 | The count resolution does not add up. 1/317 to 1/105 is 0.32 to 0.95% a count, which at 0.6%/K is 0.53 to 1.6 K, not the 0.85 to 1.4 K stated. With the 1 ms window the lowest count is about 1050, so one count is 0.16 K, above the "under 0.15 K" stated. | arithmetic on the figures as written |
