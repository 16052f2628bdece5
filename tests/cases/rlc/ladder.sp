* Eight coupled LC sections behind 50 ohm, small enough for the tests of werom cases report
* werom: driver in
* werom: sinks n8
* werom: s0 0.01
* werom: order 7
* werom: band 0 0.05

Rsrc in n0 50
L1 n0 n1 1084p
L2 n1 n2 1091p
L3 n2 n3 1014p
L4 n3 n4 924.3p
L5 n4 n5 904.1p
L6 n5 n6 972.1p
L7 n6 n7 1066p
L8 n7 n8 1099p
C1 n1 0 105.4f
C2 n2 0 95.84f
C3 n3 0 90.1f
C4 n4 0 93.46f
C5 n5 0 102.8f
C6 n6 0 109.6f
C7 n7 0 107.5f
C8 n8 0 98.54f
K1 L1 L2 0.3
K2 L2 L3 0.3
K3 L3 L4 0.3
K4 L4 L5 0.3
K5 L5 L6 0.3
K6 L6 L7 0.3
K7 L7 L8 0.3
.end
