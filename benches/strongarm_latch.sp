strongarm_latch: decision time from SAE to DOUT for a small sense-node difference of each sign
.include $ROOT/benches/include/loads.spice

* sense nodes at the read common mode of the column at tt (0.16 V, against 0.10 V at
* ss_cold and 0.21 V at ss_hot), 30 mV apart, which is the smallest difference that a
* read is budgeted to resolve, through the resistance of a triode sink
.param vcm=0.16 vdiff=30m rsink=3.7k
.param edge=50p

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* sae from a kit buffer, high 3 ns in each 10 ns read cycle
vsrc_sae src_sae 0 pwl(
+ 0 0  2n 0  {2n+edge} {vdd}  5n {vdd}  {5n+edge} 0
+ 12n 0  {12n+edge} {vdd}  15n {vdd}  {15n+edge} 0
+ 22n 0  {22n+edge} {vdd}  25n {vdd}  {25n+edge} 0
+ 32n 0  {32n+edge} {vdd}  35n {vdd}  {35n+edge} 0)
xdrv_sae sae src_sae vddb 0 sg13g2_buf_4

* the difference changes sign while SAE is low: SN high, low, high, low
vsn src_sn 0 pwl(
+ 0 {vcm+vdiff/2}  7n {vcm+vdiff/2}  {7n+edge} {vcm-vdiff/2}
+ 17n {vcm-vdiff/2}  {17n+edge} {vcm+vdiff/2}  27n {vcm+vdiff/2}  {27n+edge} {vcm-vdiff/2})
vsnb src_snb 0 pwl(
+ 0 {vcm-vdiff/2}  7n {vcm-vdiff/2}  {7n+edge} {vcm+vdiff/2}
+ 17n {vcm+vdiff/2}  {17n+edge} {vcm-vdiff/2}  27n {vcm-vdiff/2}  {27n+edge} {vcm+vdiff/2})
rsn src_sn sn {rsink}
rsnb src_snb snb {rsink}
csn sn 0 {sn_load}
csnb snb 0 {snb_load}

xdut sn snb sae dout vdd 0 strongarm_latch
xload dout_b dout vddb 0 sg13g2_inv_1

* DOUT starts low, so the first decision must move it
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.tran 5p 40n

.control
run

* a wrong decision leaves out the edge that is counted, so the delay runs into a
* later cycle or the measure fails
let half = 0.5 * v(vdd)[0]
meas tran one_first trig v(sae) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran zero_first trig v(sae) val=$&half rise=2 targ v(dout) val=$&half fall=1
meas tran one_second trig v(sae) val=$&half rise=3 targ v(dout) val=$&half rise=2
meas tran zero_second trig v(sae) val=$&half rise=4 targ v(dout) val=$&half fall=2

let one_ns = 0.5e9 * (one_first + one_second + abs(one_first - one_second))
let zero_ns = 0.5e9 * (zero_first + zero_second + abs(zero_first - zero_second))
let resolve_ns = 0.5 * (one_ns + zero_ns + abs(one_ns - zero_ns))
echo "one_ns = $&one_ns"
echo "zero_ns = $&zero_ns"
echo "resolve_ns = $&resolve_ns"
.endc
.end
