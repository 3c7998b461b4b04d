* loop-gain known answer: a three-pole loop of ideal controlled sources (tests/test_loopgain.py)
* Forward path: LA -> G1 into n1 (R1 || RIN2 = 50 kOhm, C1: 50 V/V, pole 1 kHz) -> break b ->
* n1b -> G2 into n2 (R2 1 kOhm, C2: 1 V/V, pole 10 MHz) -> E3 (-100) -> RO 1 kOhm -> break a ->
* LA (RL 4 kOhm || CL: 0.8 V/V, pole 30 MHz at RO || RL). The loop gain, the same at either break:
*   T = 4000 / ((1 + jf/1 kHz)(1 + jf/10 MHz)(1 + jf/30 MHz))
* Break a: driver side DA (RO's end), load side LA. Break b: driver side n1 (R1 || C1), load side
* n1b (RIN2): unequal impedances on the two sides of each break. Break a is measured voltage run
* first, break b current run first.
g1 0 n1 LA 0 1m
r1 n1 0 100k
c1 n1 0 3.18309886n
vbrk_b n1 n1b dc 0 ac 0
rin2 n1b 0 100k
g2 0 n2 n1b 0 1m
r2 n2 0 1k
c2 n2 0 15.9154943p
e3 n3 0 n2 0 -100
ro n3 DA 1k
vbrk_a DA LA dc 0 ac 0
rl LA 0 4k
cl LA 0 6.63145596p
iinj_a 0 DA dc 0 ac 0
iinj_b 0 n1 dc 0 ac 0
.control
alter @vbrk_a[acmag] = 1
ac dec 50 10 1g
wrdata loop_a_v.txt v(DA) v(LA)
alter @vbrk_a[acmag] = 0
alter @iinj_a[acmag] = 1
ac dec 50 10 1g
wrdata loop_a_i.txt i(vbrk_a)
alter @iinj_a[acmag] = 0
alter @iinj_b[acmag] = 1
ac dec 50 10 1g
wrdata loop_b_i.txt i(vbrk_b)
alter @iinj_b[acmag] = 0
alter @vbrk_b[acmag] = 1
ac dec 50 10 1g
wrdata loop_b_v.txt v(n1) v(n1b)
.endc
.end
