Ormsel logic in d_cosim with a fixed TDC code

* Run from the folder that holds ormsel_cosim.vvp (scripts/build_cosim.py), built with
* PRESET_TRACK=1 so that the logic tracks from its preset codes after the bias wait.

* Levels
vhigh high 0 1.2
vlow low 0 0

* Reference clock, 150 MHz through 50 ohm
vref ref_source 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)
rref ref_source ref 50
cref ref 0 100f

* Reset, released at 20 ns
vreset reset_source 0 pwl(0 0 20n 0 20.2n 1.2)
rreset reset_source reset_n 50
creset reset_n 0 100f

* Bridge the inputs, with their delays set because they default to 1 ns.
* One threshold for both levels, because a level between in_low and in_high is sent as
* unknown, and the logic takes 0 to x and x to 1 as two rising edges.
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
ainputs [ref reset_n high low] [d_clk d_reset_n d_one d_zero] to_digital

* Run the logic
* Code of 40 ones with the sign set, so div is 8 steps late. Ratio 1, no standby, div_half low.
* Nodes run from in[70] (tdc_q[63]) down to in[0] (clk), and from out[19] down to out[0].
.model ormsel d_cosim simulation="ivlng" sim_args=["ormsel_cosim.vvp"] delay=10p
alogic [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_one d_one d_one d_one d_one d_one d_one d_one
+ d_one d_one d_one d_one d_one d_one d_one d_one
+ d_one d_one d_one d_one d_one d_one d_one d_one
+ d_one d_one d_one d_one d_one d_one d_one d_one
+ d_one d_one d_one d_one d_one d_one d_one d_one
+ d_one d_zero d_zero d_one d_zero d_reset_n d_clk]
+ [d_loss_of_lock d_lock d_bias_standby d_div_sync d_m1 d_m0
+ d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_band3 d_band2 d_band1 d_band0] ormsel

* Bridge the outputs
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1f
aoutputs [d_loss_of_lock d_lock d_bias_standby d_div_sync d_m1 d_m0
+ d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_band3 d_band2 d_band1 d_band0]
+ [loss_of_lock lock bias_standby div_sync m1 m0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ band3 band2 band1 band0] to_analog

.control
set num_threads=1
tran 20p 400n
let fine_low = v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
let fine_high = 32*v(fine5) + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)
let fine_code = (fine_low + fine_high) / 1.2
let band_code = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / 1.2
let m_code = (2*v(m1) + v(m0)) / 1.2
meas tran fine_start find fine_code at=100n
meas tran fine_end find fine_code at=390n
meas tran band_end find band_code at=390n
meas tran m_end find m_code at=390n
meas tran div_sync_start find v(div_sync) at=100n
meas tran div_sync_end find v(div_sync) at=390n
meas tran bias_standby_end find v(bias_standby) at=390n
meas tran first_move when fine_code=fine_start+0.5 rise=1
if fine_end > fine_start
  echo cosim_smoke: the fine code rises for a late div edge
else
  echo cosim_smoke: the fine code does not rise
end
.endc

.end
