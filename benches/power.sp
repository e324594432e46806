COSQEF power bench

.include ../spice/cosqef.spice
.include harness.inc
Vstim stim 0 0
.include trim.ctl

.control
setplot const

* idle transient at the trimmed codes, averaged over its last 20 ns
save vsup#branch v(vdd)
tran 10p 60n 40n $&tran_max_step
linearize vsup#branch v(vdd)
let supply_ma = -mean(vsup#branch)*1e3
let total_mw = supply_ma*mean(v(vdd))
echo "supply_ma = $&supply_ma"
echo "total_mw = $&total_mw"
.endc

.end
