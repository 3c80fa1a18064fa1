Noatally read noise of the selected follower and column load
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/othercol.spice

* The figure is an estimate. ngspice has no periodic noise analysis, so the follower and column
* noise comes from .noise at a fixed storage level, and the reset noise of the storage capacitor
* is added as kT/C at the run's temperature.
* KLU gives wrong .noise results, so the sparse solver is kept. No nfet_g5v0d10v5 lies in the path,
* since the kit gives a fully-on one negative thermal noise and the figure would read low.
* The band starts at 1 kHz, well below one readout a frame, so the flicker noise is not understated.
.option sparse
.param c_store=200f f_low=1k f_high=10g
.csparam vdd={vdd}
.csparam c_store={c_store}
.csparam f_low={f_low}
.csparam f_high={f_high}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
Xbias vq vdd 0 vqb vpw vdis vcas vbn vq vdd biasgen

* STORAGE LEVEL
Vstore store 0 dc {vdd} ac 1

* FOLLOWER AND COLUMN
Vselect select_source 0 {vdd}
Rselect select_source sel 1k
Xfollower store sel col vdd 0 follower
Ccolumn col 0 2p $ column wire estimate
Xother col vdd 0 othercol
Vpower_down pd_source 0 0
Rpower_down pd_source pd 1k
Xload col pd vbn vdd 0 colload

* TEMPERATURE PROBE
Bkelvin kelvin 0 V = temper + 273.15
Rkelvin kelvin 0 1meg

.control
set num_threads=1
op

* RESET LEVEL
ac dec 1 100 100
noise v(col) vstore dec 20 $&f_low $&f_high

* FULL SCALE
let full_scale = vdd - 0.6
alter vstore dc = $&full_scale
ac dec 1 100 100
noise v(col) vstore dec 20 $&f_low $&f_high

* READ NOISE AT THE STORAGE NODE
* onoise_total is already an rms voltage. It is referred to the storage node by the follower
* gain at low frequency.
setplot const
let ktc_mv = sqrt(1.380649e-23*op1.kelvin/c_store)*1000
let follower_reset_mv = noise2.onoise_total/mag(ac1.col)*1000
let follower_full_mv = noise4.onoise_total/mag(ac2.col)*1000
let follower_mv = follower_reset_mv
if follower_full_mv > follower_reset_mv
  let follower_mv = follower_full_mv
end
* A count is read as COL, then reset, then COL again in one select window, so the
* difference carries two follower samples and two resets (the one that began the
* frame and the one in the window).
let read_noise_mv = sqrt(2*follower_mv^2 + 2*ktc_mv^2)
print ktc_mv follower_reset_mv follower_full_mv read_noise_mv
.endc
.end
