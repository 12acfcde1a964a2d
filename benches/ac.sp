ac bench: biquad core, five responses, fo, Q and the AP crossing
* ============================================================================
* ac.sp
* Biquad responses, fo, Q, AP crossing, input and settling
* ============================================================================
*
* The trim is set first at 27 C and 3.3 V at the 5 MHz and Q = 1 codes by
* benches/biquad_trim.inc, which the biquad benches share: fo at trim
* codes 4 and 12 gives the line that puts one of codes 0 to 15 nearest
* 5 MHz (doc/design.md, section 6.2). The run then returns to the
* corner's temperature and supply.
*
* fo and Q come from the BP response through benches/biquad_fo_q.ctl: its
* peak, the two -3 dB points f1 and f2 around it, fo = sqrt(f1*f2) and
* Q = fo/(f2 - f1). Every output is a current into a 0 V load at AGND,
* counted positive out of the core.
*
* Bode records: at the 5 MHz code, trimmed, each Q code 0 to 3 (Q of 0.5,
* 1, 2 and 4) runs an .ac sweep of 100 points a decade from 250 kHz (fo/20)
* to 300 MHz and writes the five output currents to bode_qK.raw in the run
* folder (K the Q code). `make plots` draws them. The same sweep gives fo
* and Q of the Q = 0.5 and Q = 2 codes from the BP band, and at every Q
* code the out-of-band peak through benches/biquad_hf_peak.ctl.
*
* Figures:
*   trim_code        trim code that the trim kept
*   trim_margin_codes  codes from it to the nearer end of 0 to 15
*   fo_hz, q_q1      fo and Q at the Q = 1 code
*   q_q4, fo_q4_hz   Q and fo at the Q = 4 code
*   fo_q05_hz        fo at the Q = 0.5 code, from its Bode sweep
*   q_q05            Q at the Q = 0.5 code, from the same
*   fo_q2_hz, q_q2   fo and Q at the Q = 2 code, from its Bode sweep
*   fo_q_dev_pct     largest 100*|fo/5 MHz - 1| over the Q = 0.5, 2 and 4
*                    codes (review finding S13)
*   hf_peak_qK_db    highest |HP|, |BR| and |AP| from 4*fo to 300 MHz over
*                    |BR| at fo/10, dB, K = 05, 1, 2 and 4 for the Q = 0.5,
*                    1, 2 and 4 codes; fo = 5 MHz, the code's nominal
*                    (review finding S9)
*   hf_peak_db       largest of the four
*   lp_gain ...      each pass-band gain: LP, BR and AP at fo/10, HP at
*                    10*fo, BP at its peak; real parts, so a sign shows
*   fo_ap_bp_pct     AP -180 degree crossing against fo, in %
*   ap_flat_db       |AP| at fo over |AP| at fo/10, dB; the crossing does
*                    not move with the all-pass condition, this does
*   hp_stop_db       |HP| at fo/10 over |HP| at 10*fo, dB: the floor that
*                    a BR and LP gain mismatch leaves (review finding S6)
*   br_notch_db      |BR| at fo over |BR| at fo/10, dB
*   fo_untrimmed_hz  fo at the middle trim code 6, factor 0.991
*   zin_ohm          Re V(P)/I(IIN) at 100 kHz; zin_rx1_ratio against
*                    VT/(2*IB1), which must sit near +1 (review finding 1)
*   p_settle_v       largest peak-to-peak of V(P) over the last quarter
*                    of a 400 ns .tran after a 10 nA, 1 ns pulse, at the
*                    Q = 1, 4 and 0.5 codes (benches/biquad_settle.ctl)
*   p_shift_v        largest |V(P)| change from start to end of that .tran
*
* Three cases fail the run through a measure that cannot succeed, each
* followed by a let that uses it: signoff voids a run only for a failed
* measure that another line uses. They are an AP output whose
* low-frequency phase is not near 0 (ap_sense), whose -180 degree crossing
* would be read at the wrong place, and a P that rings (p_unsettled) or
* latches (p_shifted) by more than 1 mV after the pulse. A sweep without
* both -3 dB points of BP, or without fo/10, 4*fo or 300 MHz for hf_peak,
* fails the run in the same way.

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice
.include biquad_bias.inc

.param vdd=3.3 fo_code=10 q_code=1 trim_code=7
* settling pulse; benches/biquad_settle.ctl sets it
.param kick=0

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
IIN     0       iin     dc 0 ac 1
IKICK   0       iin     pulse(0 {kick} 10n 1n 1n 1n 1)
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

* ----------------------------------------------------------------------------
* Corner: Q = 1 code, five responses
* ----------------------------------------------------------------------------

* from 200 kHz, so that fo/10 lies inside the sweep down to fo = 2 MHz
alterparam q_code = 1
reset
ac dec 100 200k 100meg
source $ROOT/benches/biquad_fo_q.ctl
echo "fo_hz = $&fo"
echo "q_q1 = $&q"
let fo_low = fo / 10
let fo_high = fo * 10
set fo_low = "$&fo_low"
set fo_high = "$&fo_high"
set fo_mid = "$&fo"

* pass-band gains: real parts at fo/10 and 10*fo
let lp_real = real(i(vlp))
let br_real = real(i(vbr))
let ap_real = real(i(vap))
let hp_real = real(i(vhp))
meas ac lp_real_low find lp_real at=$fo_low
meas ac br_real_low find br_real at=$fo_low
meas ac ap_real_low find ap_real at=$fo_low
meas ac hp_real_high find hp_real at=$fo_high
let lp_gain = lp_real_low
let br_gain = br_real_low
let ap_gain = ap_real_low
let hp_gain = hp_real_high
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
* AP at fo over AP at fo/10: 1 + the error of the all-pass condition,
* which the crossing does not show (review finding S8)
let apmag = mag(i(vap))
meas ac ap_at_fo find apmag at=$fo_mid
meas ac ap_at_low find apmag at=$fo_low
let ap_flat_db = 20 * log10(ap_at_fo / ap_at_low)
echo "ap_flat_db = $&ap_flat_db"

* HP stop band: the floor below fo against the pass band above it
let hpmag = mag(i(vhp))
meas ac hp_at_low find hpmag at=$fo_low
meas ac hp_at_high find hpmag at=$fo_high
let hp_stop_db = 20 * log10(hp_at_low / hp_at_high)
echo "hp_stop_db = $&hp_stop_db"

* BR notch at fo, on a fine grid: the sweep's 2.3 % steps straddle a
* notch, and an interpolation across it reads the notch shallow
let brmag = mag(i(vbr))
meas ac br_at_low find brmag at=$fo_low
set br_low = "$&br_at_low"
let notch_from = 0.98 * fo
let notch_to = 1.02 * fo
set notch_from = "$&notch_from"
set notch_to = "$&notch_to"
ac lin 81 $notch_from $notch_to
let brmag = mag(i(vbr))
meas ac br_at_fo find brmag at=$fo_mid
let br_notch_db = 20 * log10(br_at_fo / $br_low)
echo "br_notch_db = $&br_notch_db"

* ----------------------------------------------------------------------------
* Corner: Q = 4 code
* ----------------------------------------------------------------------------

* a fine grid: the -3 dB points of Q = 4 sit 1.2 MHz apart
alterparam q_code = 3
reset
ac dec 1000 2meg 12meg
source $ROOT/benches/biquad_fo_q.ctl
echo "fo_q4_hz = $&fo"
echo "q_q4 = $&q"
* kept for fo_q_dev_pct
let fo_dev = 100 * abs(fo / 5e6 - 1)
set fo_dev_worst = "$&fo_dev"

* ----------------------------------------------------------------------------
* Corner: untrimmed fo at the middle trim code
* ----------------------------------------------------------------------------

alterparam q_code = 1
alterparam trim_code = 6
reset
ac dec 50 1meg 25meg
source $ROOT/benches/biquad_fo_q.ctl
echo "fo_untrimmed_hz = $&fo"

* ----------------------------------------------------------------------------
* Corner, trimmed, Q = 1: input resistance at P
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

* ----------------------------------------------------------------------------
* Corner, trimmed, 5 MHz code: each Q code to 300 MHz
* ----------------------------------------------------------------------------

* Bode record, fo and Q from the BP band, and hf_peak at each Q code; fo
* and Q printed at the Q = 0.5 and 2 codes, which have no sweep of their own.
* A BP peak past 4*fo higher than the band's own takes the reading: fo and
* Q then read that peak, and fo_q_codes fails with hf_peak.
* Q codes 0 to 3 are named q05, q1, q2 and q4 in the figures
set q_names = ( q05 q1 q2 q4 )
set hf_fo = 5e6
* largest hf_peak kept, whatever the order of the codes
set hf_worst = -1e99
foreach code 0 1 2 3
  alterparam q_code = $code
  reset
  ac dec 100 250k 300meg
  write bode_q{$code}.raw i(vlp) i(vbp) i(vbr) i(vhp) i(vap)
  let position = $code + 1
  set q_name = $q_names[$&position]
  source $ROOT/benches/biquad_fo_q.ctl
  if $code = 0 | $code = 2
    echo "fo_{$q_name}_hz = $&fo"
    echo "q_{$q_name} = $&q"
    let fo_dev = 100 * abs(fo / 5e6 - 1)
    if fo_dev > $fo_dev_worst
      set fo_dev_worst = "$&fo_dev"
    end
  end
  source $ROOT/benches/biquad_hf_peak.ctl
  echo "hf_peak_{$q_name}_db = $&hf_peak"
  if hf_peak > $hf_worst
    set hf_worst = "$&hf_peak"
  end
end
echo "fo_q_dev_pct = $fo_dev_worst"
echo "hf_peak_db = $hf_worst"

* ----------------------------------------------------------------------------
* Corner, trimmed, 5 MHz code: settling at the Q = 1, 4 and 0.5 codes
* ----------------------------------------------------------------------------

set settle_fo_codes = ( 10 )
set settle_q_codes = ( 1 3 0 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
