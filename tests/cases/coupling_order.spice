* The worst of two unequal switching nets, x and y, first and last in name and line order.
* first: x onto a/b 9/1 (8), y 3/2 (1). last: x 3/2 (1), y 1/9 (8).
.subckt first a b x y
C1 x a 9a
C2 x b 1a
C3 y a 3a
C4 y b 2a
.ends first
.subckt last a b x y
C3 y a 1a
C4 y b 9a
C1 x a 3a
C2 x b 2a
.ends last
