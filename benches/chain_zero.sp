* chain_zero: the channel's own residue with no clutter at mid-code, in LSB (mismatch samples at tt)
* The whole channel as in the system deck (benches/channel.inc: AFE, controller in co-simulation,
* transducer) from a cold start, with the transducer's EMF at zero: the first T/R cycle after the wake
* is blanked and runs every sample at code 512, so each window's RES - ref_hold is what the loop
* reads with no charge in: the LNA's and the boxcar's correlated double sampling residue plus the
* DAC's zero (benches/dac_zero.sp prints that part alone). Post: sirdop/chain_zero.py, in the chain's
* LSB at RES (23 mV at tt).
.include benches/channel.inc
* the controller with the product's parameters
.model ctl d_cosim simulation="$ROOT/build/rtl/sirdop_ctrl_cosim.so"

* rst_n: high, a 250 ns reset pulse (the asynchronous reset needs an edge), then high
Vrst rstn 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 300n 0 300.2n {vdd})
Vacq acq 0 0
Vpdr pdr 0 0
Vemf emf 0 0

.control
set num_threads=1
* the system deck's simulator settings (doc/notes.md, the speed note)
option klu
option bypass=1
option trtol=14
set xtrtol=14
save v(VDD) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig)
tran 0.5n 8.8u 0 10n uic
wrdata chain_zero.dat v(VDD) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig)
.endc
.end
