thd bench: biquad core, LP THD at fo/8, LP noise and settling
* ============================================================================
* thd.sp
* LP distortion records, LP output noise, settling
* ============================================================================
*
* The trim is searched first at 27 C and 3.3 V at the 5 MHz and Q = 1
* codes by benches/biquad_trim.inc, as in ac.sp; every figure below is
* taken at the corner's temperature and supply, trimmed, at the same codes.
*
* Distortion: a sine into P at fo/8 of the nominal fo, 625 kHz, at three
* input peaks: 0.45, 0.65 and 0.90 of the class-A limit 2*IB1, with IB1
* read from the stand-in's sense source VSIB1 at the corner. With k1 = 2
* the 1 % THD point of LP lies above 0.65 of 2*IB1 at four corners (THD
* 0.63 % to 0.81 % there in `signoff run` before this list), so the list
* reaches 0.90 and a pair brackets it at each. Each
* .tran runs 4 whole periods of lead-in, then records 16 whole periods,
* linearized to 256 points a period, into thd_1.data to thd_3.data in
* the run folder. benches/thd.py, the post script, reads them.
*
* Noise: .noise of the LP current, read as a voltage through HLP, a
* bench-only current-controlled source of 1 ohm on VLP. It is integrated
* from 1 kHz to 2*fo, 10 MHz.
*
* Figures:
*   trim_code            trim code that the search kept
*   ib1_a                IB1 at the corner, trimmed
*   p_settle_v           peak-to-peak of V(P) over the last quarter of a
*                        400 ns .tran after a 10 nA, 1 ns pulse
*                        (benches/biquad_settle.ctl)
*   p_shift_v            |V(P)| change from start to end of that .tran
*   lp_noise_a           LP output noise, rms, 1 kHz to 10 MHz
*   thd_frequency_hz     input frequency
*   thd_input_1_a ...    input peak of each record
* and from benches/thd.py:
*   thd_pct_1 ...        THD of each record, harmonics 2 to 5, in %
*   input_peak_a         input peak at 1 % THD
*   lp_rms_a             LP rms at 1 % THD
*   dr_db                lp_rms_a over lp_noise_a, in dB
*
* A P that rings or latches by more than 1 mV after the pulse fails the
* run, as in ac.sp. The settling runs last, with the sine at zero.

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice
.include biquad_bias.inc

.param vdd=3.3 fo_code=10 q_code=1 trim_code=7
* input peak, its frequency and the settling pulse; the .control block sets them
.param amplitude=0 tone=625e3 kick=0

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
IIN     0       iin     dc 0 ac 1 sin(0 {amplitude} {tone})
IKICK   0       iin     pulse(0 {kick} 10n 1n 1n 1n 1)
VLP     ilp     agnd    0
VBP     ibp     agnd    0
VBR     ibr     agnd    0
VHP     ihp     agnd    0
VAP     iap     agnd    0
XDUT    iin ilp ibp ibr ihp iap damp ib1 is1 ib2 is2 ib3 is3 agnd vcasn vcasp vcasc vdd 0 biquad

* LP current as a voltage for .noise, 1 V per A
HLP     nlp     0       VLP     1

* trim at 27 C and 3.3 V, then back to the corner
.include biquad_trim.inc

* ============================================================================
* Measurement
* ============================================================================

.control

* ----------------------------------------------------------------------------
* Corner, trimmed: class-A limit
* ----------------------------------------------------------------------------

reset
op
let ib1 = i(vsib1)
set ib1v = "$&ib1"
echo "ib1_a = $ib1v"

* ----------------------------------------------------------------------------
* LP output noise, 1 kHz to 2*fo
* ----------------------------------------------------------------------------

reset
noise v(nlp) iin dec 20 1k 10meg
let lp_noise = onoise_total
echo "lp_noise_a = $&lp_noise"

* ----------------------------------------------------------------------------
* Distortion records
* ----------------------------------------------------------------------------

* grid: 4 periods of lead-in, then 16 periods of 256 points; steps of at
* most 2 points, which moved THD by under 0.001 % against 1 point. Keep
* values in variables: each .tran leaves a new current plot.
let tone = 625e3
let step = 1 / (256 * tone)
let start = 4 / tone
let stop = 20 / tone
let ceiling = 2 * step
set tran_grid = ( "$&step" "$&stop" "$&start" "$&ceiling" )
echo "thd_frequency_hz = $&tone"
alterparam tone = $&tone
set index = 0
foreach share 0.45 0.65 0.90
  let index = $index + 1
  set index = "$&index"
  let peak = 2 * $share * $ib1v
  set peakv = "$&peak"
  alterparam amplitude = $peakv
  reset
  tran $tran_grid
  linearize i(vlp)
  wrdata thd_{$index}.data i(vlp)
  echo "thd_input_{$index}_a = $peakv"
end

* ----------------------------------------------------------------------------
* Settling after a 10 nA pulse, sine at zero
* ----------------------------------------------------------------------------

alterparam amplitude = 0
set settle_fo_codes = ( 10 )
set settle_q_codes = ( 1 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
