* Capacitor lines that cannot be read, one a cell.
.subckt short a b n
C1 n a
.ends short
.subckt long a b n
C1 n a 1f m=2
.ends long
.subckt letters a b n
C1 n a 1.5q
.ends letters
.subckt negative a b n
C1 n a -2f
.ends negative
.subckt infinite a b n
C1 n a 1e999
.ends infinite
.subckt hexadecimal a b n
C1 n a 0x10
.ends hexadecimal
