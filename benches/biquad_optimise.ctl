*ng_script
* ============================================================================
* biquad_optimise.ctl
* Figures of one optimiser candidate at tt
* ============================================================================
*
* The measure of gurnard_sizer.optimise: the batch driver sources it once a
* set, after alterparam and reset have applied the candidate's sizes. The
* deck is the optimiser's own (its circuit is that of benches/thd.sp, with
* the sizes as parameters); the corner is the driver's, tt in the search
* file. Control variables that the optimiser sets before the source line:
*   opt_trim_low, opt_trim_step   trim factor at code 0 and a code's step
*   opt_record_share              input peak of the THD record, of 2*IB1
*   opt_settle_fo, opt_settle_q   settle short list, as for the benches
*
* 1. Trim computed, not searched: fo at code 7, then the code whose factor
*    brings it to 5 MHz (fo goes linearly with the trim factor; doc/design.md,
*    section 6.2).
* 2. fo and Q from the BP band at each Q code, the AP crossing at the Q = 1
*    code, the out-of-band peak at the Q = 0.5 code (benches/biquad_fo_q.ctl
*    and benches/biquad_hf_peak.ctl).
* 3. LP output noise at the Q = 1 code, 1 kHz to 2*fo; IB1 and IS2 there.
* 4. Highest npn13G2 VCE in the op at fo code 21, Q = 1 code.
* 5. VDD current at fo code 20, Q = 1 code.
* 6. Settling of P at the short list (benches/biquad_settle.ctl, judged by
*    the optimiser's constraints).
* 7. One LP record at opt_record_share of 2*IB1, last, linearized: the
*    driver writes it to the set's raw file and gurnard_sizer.optimise takes
*    its THD.
* Each figure is kept in a variable as it is read and set as a vector of
* the last plot at the end, where the driver reads it.

* ----------------------------------------------------------------------------
* Figures of the previous set dropped
* ----------------------------------------------------------------------------

unset opt_fo opt_q_q05 opt_q_q1 opt_q_q2 opt_q_q4 opt_fo_ap opt_hf_peak opt_noise
unset opt_ib1 opt_is2 opt_vce opt_idd opt_settle opt_shift opt_input opt_trim

* ----------------------------------------------------------------------------
* 1 Trim: computed from fo at code 7
* ----------------------------------------------------------------------------

alterparam fo_code = 10
alterparam q_code = 1
alterparam trim_code = 7
alterparam amplitude = 0
alterparam kick = 0
reset
ac dec 50 1meg 25meg
source $ROOT/benches/biquad_fo_q.ctl
let opt_factor = (5e6 / fo) * ($opt_trim_low + 7 * $opt_trim_step)
let opt_code = floor((opt_factor - $opt_trim_low) / $opt_trim_step + 0.5)
if opt_code < 0
  let opt_code = 0
end
if opt_code > 15
  let opt_code = 15
end
set opt_trim = "$&opt_code"
alterparam trim_code = $opt_trim

* ----------------------------------------------------------------------------
* 2 fo and Q at each Q code, AP crossing, out-of-band peak
* ----------------------------------------------------------------------------

alterparam q_code = 0
reset
ac dec 100 250k 300meg
source $ROOT/benches/biquad_fo_q.ctl
set opt_q_q05 = "$&q"
set hf_fo = "$&fo"
source $ROOT/benches/biquad_hf_peak.ctl
set opt_hf_peak = "$&hf_peak"

alterparam q_code = 2
reset
ac dec 100 250k 300meg
source $ROOT/benches/biquad_fo_q.ctl
set opt_q_q2 = "$&q"

alterparam q_code = 3
reset
ac dec 1000 2meg 12meg
source $ROOT/benches/biquad_fo_q.ctl
set opt_q_q4 = "$&q"

alterparam q_code = 1
reset
ac dec 100 200k 100meg
source $ROOT/benches/biquad_fo_q.ctl
set opt_fo = "$&fo"
set opt_q_q1 = "$&q"
let ap_phase = cph(i(vap))
meas ac opt_ap_hz when ap_phase=-3.141592654 cross=1
let opt_ap = 100 * abs(opt_ap_hz / fo - 1)
set opt_fo_ap = "$&opt_ap"

* ----------------------------------------------------------------------------
* 3 LP output noise, IB1 and IS2 at the Q = 1 code
* ----------------------------------------------------------------------------

reset
op
let opt_ib1_now = i(vsib1)
let opt_is2_now = i(vsis2)
set opt_ib1 = "$&opt_ib1_now"
set opt_is2 = "$&opt_is2_now"
reset
noise v(nlp) iin dec 20 1k 10meg
let opt_noise_now = onoise_total
set opt_noise = "$&opt_noise_now"

* ----------------------------------------------------------------------------
* 4 Highest npn13G2 VCE, fo code 21, Q = 1 code
* ----------------------------------------------------------------------------

* the devices of benches/biquad_swing.sp: XIN, then XLOOP, then XBP
alterparam fo_code = 21
reset
op
let vce = v(xdut.xin.m2) - v(xdut.xin.m1)
let vce = max(vce, v(xdut.xin.m1) - v(xdut.xin.e1))
let vce = max(vce, v(xdut.xin.ycol) - v(xdut.xin.e1))
let vce = max(vce, v(xdut.xin.xcol) - v(agnd))
let vce = max(vce, v(xdut.xin.fcol) - v(xdut.xin.f))
let vce = max(vce, v(xdut.xin.g) - v(xdut.xin.f))
let vce = max(vce, v(xdut.xin.cola) - v(agnd))
let vce = max(vce, v(xdut.xloop.m2) - v(xdut.xloop.m1))
let vce = max(vce, v(xdut.xloop.m1) - v(xdut.xloop.e1))
let vce = max(vce, v(xdut.xloop.ycol) - v(xdut.xloop.e1))
let vce = max(vce, v(xdut.xloop.xcol) - v(agnd))
let vce = max(vce, v(xdut.xloop.cola) - v(xdut.xloop.tail))
let vce = max(vce, v(xdut.xloop.colb) - v(xdut.xloop.tail))
let vce = max(vce, v(xdut.xbp.m2) - v(xdut.xbp.m1))
let vce = max(vce, v(xdut.xbp.m1) - v(xdut.xbp.e1))
let vce = max(vce, v(xdut.xbp.ycol) - v(xdut.xbp.e1))
let vce = max(vce, v(xdut.xbp.xcol) - v(xdut.n3))
let vce = max(vce, v(xdut.xbp.cola) - v(xdut.xbp.tail))
let vce = max(vce, v(xdut.xbp.colb) - v(xdut.xbp.tail))
set opt_vce = "$&vce"

* ----------------------------------------------------------------------------
* 5 VDD current, fo code 20, Q = 1 code
* ----------------------------------------------------------------------------

* I(VDD) is negative while VDD supplies current
alterparam fo_code = 20
reset
op
let opt_idd_now = -i(vdd)
set opt_idd = "$&opt_idd_now"

* ----------------------------------------------------------------------------
* 6 Settling at the short list
* ----------------------------------------------------------------------------

set settle_judged
set settle_stop = 600e-9
set settle_fo_codes = ( $opt_settle_fo )
set settle_q_codes = ( $opt_settle_q )
source $ROOT/benches/biquad_settle.ctl
set opt_settle = $settle_swing_worst
set opt_shift = $settle_shift_worst

* ----------------------------------------------------------------------------
* 7 LP record at fo/8, 5 MHz and Q = 1 codes
* ----------------------------------------------------------------------------

* 4 periods of lead-in, 4 periods of 256 points, as benches/thd.sp's grid
alterparam fo_code = 10
alterparam q_code = 1
let tone = 625e3
let step = 1 / (256 * tone)
let start = 4 / tone
let stop = 8 / tone
let ceiling = 2 * step
let peak = 2 * $opt_record_share * $opt_ib1
set opt_input = "$&peak"
alterparam tone = $&tone
alterparam amplitude = $opt_input
set opt_grid = ( "$&step" "$&stop" "$&start" "$&ceiling" )
reset
tran $opt_grid
linearize i(vlp)

* ----------------------------------------------------------------------------
* Figures, in the last plot
* ----------------------------------------------------------------------------

let trim_code = $opt_trim
let fo_hz = $opt_fo
let q_q05 = $opt_q_q05
let q_q1 = $opt_q_q1
let q_q2 = $opt_q_q2
let q_q4 = $opt_q_q4
let fo_ap_bp_pct = $opt_fo_ap
let hf_peak_db = $opt_hf_peak
let lp_noise_a = $opt_noise
let ib1_a = $opt_ib1
let is2_a = $opt_is2
let vce_max_v = $opt_vce
let idd_a = $opt_idd
let p_settle_v = $opt_settle
let p_shift_v = $opt_shift
let record_input_a = $opt_input
