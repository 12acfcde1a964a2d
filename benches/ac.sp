ac bench: biquad core, five responses, fo, Q and the AP crossing
* ============================================================================
* ac.sp
* Biquad responses, fo, Q, AP crossing, input and settling
* ============================================================================
*
* The trim is searched first at 27 C and 3.3 V at the 5 MHz and Q = 1
* codes by benches/biquad_trim.inc, which the biquad benches share: a
* 4-step successive approximation over trim codes 1 to 15 keeps the code
* whose fo lies closest to 5 MHz (architecture, section 7.3). The run then
* returns to the corner's temperature and supply.
*
* fo and Q come from the BP response: its peak, the two -3 dB points f1
* and f2 below it, fo = sqrt(f1*f2) and Q = fo/(f2 - f1). Every output is
* a current into a 0 V load at AGND, counted positive out of the core.
*
* Figures:
*   trim_code        trim code that the search kept
*   fo_hz, q_q1      fo and Q at the Q = 1 code
*   q_q4, fo_q4_hz   Q and fo at the Q = 4 code
*   lp_gain ...      each pass-band gain: LP, BR and AP at fo/10, HP at
*                    10*fo, BP at its peak; real parts, so a sign shows
*   fo_ap_bp_pct     AP -180 degree crossing against fo, in %
*   ap_flat          AP gain at fo over its gain at fo/10; the crossing
*                    does not move with the all-pass condition, this does
*   fo_untrimmed_hz  fo at the middle trim code 7
*   zin_ohm          Re V(P)/I(IIN) at 100 kHz; zin_rx1_ratio against
*                    VT/(2*IB1), which must sit near +1 (review finding 1)
*   p_settle_v       largest |V(P)| change over a 400 ns .tran after a
*                    10 nA, 1 ns pulse, at the Q = 1, 4 and 0.5 codes
*
* Two cases fail the run through a measure that cannot succeed, each
* followed by a let that uses it: signoff voids a run only for a failed
* measure that another line uses. They are an AP output whose
* low-frequency phase is not near 0 (ap_sense), whose -180 degree crossing
* would be read at the wrong place, and a P that moves more than 1 mV
* after the pulse (p_unsettled), which latches.

* models for runs outside signoff, which supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice
.include biquad_bias.inc

.param vdd=3.3 fo_code=10 q_code=1 trim_code=7

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
IIN     0       iin     dc 0 ac 1 pulse(0 10n 10n 1n 1n 1n 1)
VLP     ilp     agnd    0
VBP     ibp     agnd    0
VBR     ibr     agnd    0
VHP     ihp     agnd    0
VAP     iap     agnd    0
XDUT    iin ilp ibp ibr ihp iap ib1 is1 ib2 is2 ib3 is3 agnd vcasn vcasp vcasc vdd 0 biquad

* trim search at 27 C and 3.3 V, then back to the corner
.include biquad_trim.inc

* ============================================================================
* Measurement
* ============================================================================

.control

* ----------------------------------------------------------------------------
* Corner: Q = 1 code, five responses
* ----------------------------------------------------------------------------

alterparam q_code = 1
reset
ac dec 100 500k 50meg
let bpmag = mag(i(vbp))
meas ac bp_peak max bpmag
let half = bp_peak / sqrt(2)
meas ac f_low when bpmag=$&half rise=1
meas ac f_high when bpmag=$&half fall=1
let fo = sqrt(f_low * f_high)
let q = fo / (f_high - f_low)
echo "fo_hz = $&fo"
echo "q_q1 = $&q"

* pass-band gains
let last = length(frequency) - 1
let lp_gain = real(i(vlp)[0])
let br_gain = real(i(vbr)[0])
let ap_gain = real(i(vap)[0])
let hp_gain = real(i(vhp)[last])
let bp_gain = bp_peak
echo "lp_gain = $&lp_gain"
echo "bp_gain = $&bp_gain"
echo "br_gain = $&br_gain"
echo "hp_gain = $&hp_gain"
echo "ap_gain = $&ap_gain"

* AP: sense, then the -180 degree crossing
let ap_phase = cph(i(vap))
let ap_phase_start = ap_phase[0]
if abs(ap_phase_start) > 0.785
  meas ac ap_sense when bpmag=-1
  let ap_sense_used = ap_sense
end
meas ac fo_ap_hz when ap_phase=-3.141592654 cross=1
let fo_ap_bp = 100 * abs(fo_ap_hz / fo - 1)
echo "fo_ap_hz = $&fo_ap_hz"
echo "fo_ap_bp_pct = $&fo_ap_bp"
* AP gain at fo over its gain at the sweep's start: 1 + the error of the
* all-pass condition, which the crossing does not show
let apmag = mag(i(vap))
meas ac ap_at_fo find apmag at=$&fo
let ap_flat = ap_at_fo / apmag[0]
echo "ap_flat = $&ap_flat"

* ----------------------------------------------------------------------------
* Corner: Q = 4 code
* ----------------------------------------------------------------------------

* a fine grid: the -3 dB points of Q = 4 sit 1.2 MHz apart
alterparam q_code = 3
reset
ac dec 1000 2meg 12meg
let bpmag = mag(i(vbp))
meas ac bp_peak max bpmag
let half = bp_peak / sqrt(2)
meas ac f_low when bpmag=$&half rise=1
meas ac f_high when bpmag=$&half fall=1
let fo = sqrt(f_low * f_high)
let q = fo / (f_high - f_low)
echo "fo_q4_hz = $&fo"
echo "q_q4 = $&q"

* ----------------------------------------------------------------------------
* Corner: untrimmed fo at the middle trim code
* ----------------------------------------------------------------------------

alterparam q_code = 1
alterparam trim_code = 7
reset
ac dec 50 1meg 25meg
let bpmag = mag(i(vbp))
meas ac bp_peak max bpmag
let half = bp_peak / sqrt(2)
meas ac f_low when bpmag=$&half rise=1
meas ac f_high when bpmag=$&half fall=1
let fo = sqrt(f_low * f_high)
echo "fo_untrimmed_hz = $&fo"

* ----------------------------------------------------------------------------
* Corner, trimmed, Q = 1: input resistance at P, then settling
* ----------------------------------------------------------------------------

alterparam trim_code = $best_code
reset
op
let ib1 = i(vsib1)
set ib1v = "$&ib1"
ac lin 1 100k 100k
let zin = real(v(iin))
let rx1 = 8.617333262e-5 * ($tcv + 273.15) / (2 * $ib1v)
let ratio = zin / rx1
echo "zin_ohm = $&zin"
echo "rx1_ohm = $&rx1"
echo "zin_rx1_ratio = $&ratio"

* settling at the Q = 1, Q = 4 and Q = 0.5 codes, the worst kept
set settle_worst = 0
foreach qc 1 3 0
  alterparam q_code = $qc
  reset
  tran 0.1n 400n
  let last = length(time) - 1
  let settle = abs(v(iin)[last] - v(iin)[0])
  if settle > $settle_worst
    set settle_worst = "$&settle"
  end
end
echo "p_settle_v = $settle_worst"
* P that has not settled fails the run: the measure waits for a time of
* -1 s, which even a runaway P cannot meet, and the let after it makes
* signoff void the run
if $settle_worst > 1e-3
  meas tran p_unsettled when time=-1
  let p_unsettled_used = p_unsettled
end
.endc

.end
