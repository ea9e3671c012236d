continuation with no card
* a comment is not a card
+ R1 in 0 1k
V1 in 0 1
