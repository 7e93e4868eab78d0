* behavioural fp_cpsff_1 for both benches/pulse_cpsff_1.sp and benches/keeper_cpsff_1.sp
* CLKDB is CLK inverted and delayed by pw. X is pulled up by 100k and pulled down through
* 1k while D, CLK, CLKDB and SB are high. S is set through 20k while X is below half the
* supply and cleared through 20k in the pulse while D is low, and a weak feedback from SB
* holds it. SB and Q follow S. CLKDB and SB are driven through 1k so that the keeper bench
* can force them. store=0 holds Q low whatever is stored. discharge=0 keeps X high and
* sets S from D in the pulse instead, so the cell still stores.
.subckt fp_cpsff_1 D CLK Q VDD VSS
tdelay CLK VSS late VSS z0=1k td={pw}
rterm late VSS 1k
bclkdb clkdrive VSS v = v(VDD) - v(late)
rclkdb clkdrive CLKDB 1k

rup VDD X 100k
cx X VSS 5f
bdown X VSS i = {discharge} * (v(D) > v(VDD)/2) * (v(CLK) > v(VDD)/2) * (v(CLKDB) > v(VDD)/2) * (v(SB) > v(VDD)/2) * v(X) / 1k

bset VDD S i = ({discharge} > 0.5 ? v(X) < v(VDD)/2 : (v(D) > v(VDD)/2) * (v(CLK) > v(VDD)/2) * (v(CLKDB) > v(VDD)/2)) * (v(VDD) - v(S)) / 20k
bclear S VSS i = (v(D) < v(VDD)/2) * (v(CLK) > v(VDD)/2) * (v(CLKDB) > v(VDD)/2) * v(S) / 20k
bhold VDD S i = ((v(SB) < v(VDD)/2) * v(VDD) - v(S)) / 100k
cs S VSS 5f

bsb sbdrive VSS v = (v(S) < v(VDD)/2) * v(VDD)
rsb sbdrive SB 1k
bq Q VSS v = {store} * (v(SB) < v(VDD)/2) * v(VDD)
.ends
