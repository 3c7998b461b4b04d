* blom-ladder: the split measurement of ladder_core, shared by the ladder_blk and
* ladder_core_blk benches, which add VCAS and VSWH (and AVDD) and include this file.
* ladder_core with its cascodes and switches; IREF an ideal 32 uA into the reference string;
* OUTP, OUTN, TA, TB and DUMP held at AVDD - 0.5 V; switch gates at VSWH (on) or 0. Eight
* operating points: in the k-th, leg k is steered to OUTN and every other leg to OUTP, so
* I(OUTN) is leg k's current; the terminating unit goes to DUMP. Prints ileg_ua_bK,
* split_lsb_bK = 2^k (I_k / (I_0 + ... + I_(k-1) + I_T) - 1), iterm_ua, vy7_v, vy0_v,
* vcas_v and split_worst_lsb, the largest |split_lsb_bK| (DR12: <= 0.25 LSB).
xlad 0 IREF VCAS OUTP OUTN TA TB DUMP
+ GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 GPT 0 ladder_core
iref AVDD IREF 32u
* held outputs: one source each, so each current is measured
vop OUTP 0 {vdd-0.5}
von OUTN 0 {vdd-0.5}
vta TA 0 {vdd-0.5}
vtb TB 0 {vdd-0.5}
vdu DUMP 0 {vdd-0.5}
* gate levels: GP at VSWH (B-source follows it), GN off, the k-th op swaps one pair
bgpt GPT 0 V = V(VSWH)
.param s7=0 s6=0 s5=0 s4=0 s3=0 s2=0 s1=0 s0=0
bgp7 GP7 0 V = V(VSWH) * (1 - s7)
bgn7 GN7 0 V = V(VSWH) * s7
bgp6 GP6 0 V = V(VSWH) * (1 - s6)
bgn6 GN6 0 V = V(VSWH) * s6
bgp5 GP5 0 V = V(VSWH) * (1 - s5)
bgn5 GN5 0 V = V(VSWH) * s5
bgp4 GP4 0 V = V(VSWH) * (1 - s4)
bgn4 GN4 0 V = V(VSWH) * s4
bgp3 GP3 0 V = V(VSWH) * (1 - s3)
bgn3 GN3 0 V = V(VSWH) * s3
bgp2 GP2 0 V = V(VSWH) * (1 - s2)
bgn2 GN2 0 V = V(VSWH) * s2
bgp1 GP1 0 V = V(VSWH) * (1 - s1)
bgn1 GN1 0 V = V(VSWH) * s1
bgp0 GP0 0 V = V(VSWH) * (1 - s0)
bgn0 GN0 0 V = V(VSWH) * s0
.options method=gear reltol=1e-5
.control
* results live in the constant plot, which outlasts each op's own plot
let ileg = vector(8)
let it = 0
let vy7 = 0
let vy0 = 0
let vcasv = 0
foreach k 7 6 5 4 3 2 1 0
  alterparam s$k = 1
  reset
  op
  let ileg[$k] = -i(von)
  let it[0] = -i(vdu)
  if $k = 7
    let vy7[0] = v(xlad.Y7)
    let vy0[0] = v(xlad.Y0)
    let vcasv[0] = v(VCAS)
  end
  alterparam s$k = 0
end
let rest = it
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  let ik = ileg[$k]
  let ikua = ik * 1e6
  let sp = (2^$k) * (ik / rest - 1)
  echo "ileg_ua_b$k = $&ikua"
  echo "split_lsb_b$k = $&sp"
  if abs(sp) > worst
    let worst = abs(sp)
  end
  let rest = rest + ik
end
let itua = it * 1e6
echo "iterm_ua = $&itua"
echo "vy7_v = $&vy7"
echo "vy0_v = $&vy0"
echo "vcas_v = $&vcasv"
echo "split_worst_lsb = $&worst"
.endc
