swing bench: biquad npn13G2 VCE over the swing at the 1 % THD level
* ============================================================================
* biquad_swing.sp
* Highest npn13G2 VCE of the biquad over the swing
* ============================================================================
*
* Trimmed once by benches/biquad_trim.inc, then at the corner's temperature
* and supply, the Q = 1 code and fo codes 1 and 21 in turn: a sine into P
* at fo/8 (N*62.5 kHz) at four amplitudes, 0.1, 0.3, 0.9 and 0.98 of the
* class-A limit 2*IB1 at that code. The 1 % THD point spans the list: THD
* read 1.09 % at 0.3 at fo code 21 at slow_hot, and 0.94 % at 0.9 at fo
* code 1 at fast_hot_low_rcmax, in `signoff run`. Each .tran runs 2
* periods of lead-in and a record of 16 whole periods, 64 points a
* period: enough for harmonics 2 to 5, and a quarter of the time of 256
* points.
*
* For each code and amplitude the deck writes the LP output record to
* swing_N_K.data (time, LP current; K = 1 to 4), and prints the amplitude
* and the highest VCE over every npn13G2 of the core over the record. The
* post script benches/biquad_swing.py reads the records, finds the 1 % THD
* amplitude at each code as benches/thd.py does, and interpolates the
* highest VCE there: vce_max_v is the highest over both codes.
*
* Figures of the deck:
*   trim_code             trim code that the search kept
*   swing_frequency_hz_N  input frequency at fo code N
*   amplitude_a_N_K       input amplitude, A peak
*   vce_max_v_N_K         highest VCE over the devices and the record
*   p_settle_v            largest peak-to-peak of V(P) over the last
*                         quarter of a 400 ns .tran after a 10 nA pulse,
*                         at both codes (benches/biquad_settle.ctl)
*   p_shift_v             largest |V(P)| change over that .tran
* A P that rings or latches by more than 1 mV fails the run, as in ac.sp.

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice
.include biquad_bias.inc

.param vdd=3.3 fo_code=10 q_code=1 trim_code=7
.param amplitude=0 frequency=625k kick=0

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
IIN     0       iin     dc 0 ac 1 sin(0 {amplitude} {frequency})
IKICK   0       iin     dc 0 pulse(0 {kick} 10n 1n 1n 1n 1)
VLP     ilp     agnd    0
VBP     ibp     agnd    0
VBR     ibr     agnd    0
VHP     ihp     agnd    0
VAP     iap     agnd    0
XDUT    iin ilp ibp ibr ihp iap damp ib1 is1 ib2 is2 ib3 is3 agnd vcasn vcasp vcasc vdd 0 biquad

* trim at 27 C and 3.3 V, then back to the corner
.include biquad_trim.inc

* ============================================================================
* Measurement
* ============================================================================

.control

alterparam q_code = 1
foreach code 1 21

  * --------------------------------------------------------------------------
  * Operating point: IB1 sets the amplitudes
  * --------------------------------------------------------------------------

  alterparam fo_code = $code
  alterparam amplitude = 0
  let input_frequency = $code * 62.5e3
  set input_frequency = "$&input_frequency"
  alterparam frequency = $input_frequency
  reset
  op
  let limit = 2 * i(vsib1)
  set limit = "$&limit"
  echo "swing_frequency_hz_{$code} = $input_frequency"

  * --------------------------------------------------------------------------
  * Four amplitudes: record and highest VCE
  * --------------------------------------------------------------------------

  set index = 0
  foreach fraction 0.1 0.3 0.9 0.98
    let index = $index + 1
    set index = "$&index"
    let amplitude = $fraction * $limit
    set amplitude = "$&amplitude"
    alterparam amplitude = $amplitude
    reset
    let period = 1 / $input_frequency
    let step = period / 64
    let lead = 2 * period
    * stop one step short of 18 periods: the record holds 16 whole periods
    let stop = 18 * period - step
    set step = "$&step"
    set lead = "$&lead"
    set stop = "$&stop"
    tran $step $stop $lead $step

    * VCE of every npn13G2: XIN, then XLOOP, then XBP
    let vce = vecmax(v(xdut.xin.m2) - v(xdut.xin.m1))
    let vce = max(vce, vecmax(v(xdut.xin.m1) - v(xdut.xin.e1)))
    let vce = max(vce, vecmax(v(xdut.xin.ycol) - v(xdut.xin.e1)))
    let vce = max(vce, vecmax(v(xdut.xin.xcol) - v(agnd)))
    let vce = max(vce, vecmax(v(xdut.xin.fcol) - v(xdut.xin.f)))
    let vce = max(vce, vecmax(v(xdut.xin.g) - v(xdut.xin.f)))
    let vce = max(vce, vecmax(v(xdut.xin.cola) - v(agnd)))
    let vce = max(vce, vecmax(v(xdut.xloop.m2) - v(xdut.xloop.m1)))
    let vce = max(vce, vecmax(v(xdut.xloop.m1) - v(xdut.xloop.e1)))
    let vce = max(vce, vecmax(v(xdut.xloop.ycol) - v(xdut.xloop.e1)))
    let vce = max(vce, vecmax(v(xdut.xloop.xcol) - v(agnd)))
    let vce = max(vce, vecmax(v(xdut.xloop.cola) - v(xdut.xloop.tail)))
    let vce = max(vce, vecmax(v(xdut.xloop.colb) - v(xdut.xloop.tail)))
    let vce = max(vce, vecmax(v(xdut.xbp.m2) - v(xdut.xbp.m1)))
    let vce = max(vce, vecmax(v(xdut.xbp.m1) - v(xdut.xbp.e1)))
    let vce = max(vce, vecmax(v(xdut.xbp.ycol) - v(xdut.xbp.e1)))
    let vce = max(vce, vecmax(v(xdut.xbp.xcol) - v(xdut.n3)))
    let vce = max(vce, vecmax(v(xdut.xbp.cola) - v(xdut.xbp.tail)))
    let vce = max(vce, vecmax(v(xdut.xbp.colb) - v(xdut.xbp.tail)))
    echo "amplitude_a_{$code}_{$index} = $amplitude"
    echo "vce_max_v_{$code}_{$index} = $&vce"

    * LP record on a uniform grid
    linearize i(vlp)
    wrdata swing_{$code}_{$index}.data i(vlp)
  end
end


* ----------------------------------------------------------------------------
* Settling after a 10 nA pulse at both codes, sine at zero
* ----------------------------------------------------------------------------

alterparam amplitude = 0
set settle_fo_codes = ( 1 21 )
set settle_q_codes = ( 1 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
