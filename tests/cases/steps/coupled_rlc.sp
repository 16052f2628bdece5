* werom steps: two LC lines behind one 100 ohm source, coupled by their inductors
* werom: driver in
* werom: sinks out1 out2
* werom: s0 0.005
* werom: order 6
rs in a 100
l1 a b 2n
c1 b 0 300f
l2 b out1 2n
c2 out1 0 500f
rb a d 20
l3 d e 2n
c3 e 0 300f
l4 e out2 2n
c4 out2 0 500f
rbias out2 0 5k
k1 l1 l3 0.3
k2 l2 l4 0.25
.end
