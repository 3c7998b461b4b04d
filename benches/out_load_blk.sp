blom-ladder out_load_blk: the two loads' resistances and their match, out_load alone
* Each load carries the ladder's full-scale current, 255 uA, from AVDD into an ideal sink (the
* operating point of code 255 on OUTP, code 0's on OUTN swapped onto it), so the rppd units sit
* at the voltage they see in use. One operating point; R = (V(AVDD) - V(OUT)) / 255 uA.
* Prints r_outp_ohm, r_outn_ohm, match_pct = |R(OUTP) - R(OUTN)| over their mean, in %, and
* match_signed_pct, the same difference with its sign (for its spread over mismatch samples).
vavdd AVDD 0 {vdd}
xdut AVDD 0 OUTP OUTN out_load
ip OUTP 0 255u
in OUTN 0 255u
.control
op
let rp = (v(AVDD) - v(OUTP)) / 255u
let rn = (v(AVDD) - v(OUTN)) / 255u
let msign = 100 * (rp - rn) / ((rp + rn) / 2)
let match = abs(msign)
echo "r_outp_ohm = $&rp"
echo "r_outn_ohm = $&rn"
echo "match_pct = $&match"
echo "match_signed_pct = $&msign"
.endc
.end
