tune bench: biquad fo and Q over the fo codes, Q = 1 code
* ============================================================================
* tune.sp
* Biquad fo and Q across the fo codes
* ============================================================================
*
* Trimmed once by benches/biquad_trim.inc at 27 C and 3.3 V, then at the
* corner's temperature and supply, the Q = 1 code and fo codes N = 1, 2, 5,
* 10, 15, 20 and 21 in turn (fo = N*0.5 MHz by design). Each code runs an
* .ac sweep of 100 points a decade from N*0.1 MHz to N*2.5 MHz, a fifth to
* five times its fo.
*
* fo and Q come from the BP response as in ac.sp: its peak, the two -3 dB
* points f1 and f2 below it, fo = sqrt(f1*f2) and Q = fo/(f2 - f1).
*
* Figures:
*   trim_code      trim code that the search kept
*   fo_nN_hz       fo at fo code N (fo_n1_hz ... fo_n21_hz)
*   q_nN           Q at fo code N (q_n1 ... q_n21)
*   fo_low_hz      fo at fo code 1
*   fo_high_hz     fo at fo code 21
*   q_dev_pct      largest 100*|Q/1 - 1| over the codes
*   p_settle_v     largest |V(P)| change over a 400 ns .tran after a
*                  10 nA, 1 ns pulse, at fo codes 1 and 21
*
* A P that moves more than 1 mV after the pulse fails the run through a
* measure that cannot succeed (p_unsettled), as in ac.sp. Unlike ac.sp,
* the measure waits for a time of -1 s, which a runaway P cannot meet,
* and a line that uses it follows: signoff voids a run only for a failed
* measure that other lines use. A code whose BP response has no -3 dB
* point inside its sweep fails the run too: fo and Q use both.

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
* Corner, trimmed, Q = 1 code: fo and Q at each fo code
* ----------------------------------------------------------------------------

alterparam q_code = 1
* largest |Q/1 - 1| kept, 1 the Q of the code
set q_dev_worst = 0
foreach code 1 2 5 10 15 20 21
  alterparam fo_code = $code
  reset
  let f_start = $code * 0.1e6
  let f_stop = $code * 2.5e6
  ac dec 100 $&f_start $&f_stop
  let bpmag = mag(i(vbp))
  meas ac bp_peak max bpmag
  let half = bp_peak / sqrt(2)
  meas ac f_low when bpmag=$&half rise=1
  meas ac f_high when bpmag=$&half fall=1
  let fo = sqrt(f_low * f_high)
  let q = fo / (f_high - f_low)
  echo "fo_n{$code}_hz = $&fo"
  echo "q_n{$code} = $&q"
  set fo_n{$code} = "$&fo"
  let q_dev = 100 * abs(q - 1)
  if q_dev > $q_dev_worst
    set q_dev_worst = "$&q_dev"
  end
end
echo "fo_low_hz = $fo_n1"
echo "fo_high_hz = $fo_n21"
echo "q_dev_pct = $q_dev_worst"

* ----------------------------------------------------------------------------
* Corner, trimmed, Q = 1 code: settling at fo codes 1 and 21
* ----------------------------------------------------------------------------

set settle_worst = 0
foreach code 1 21
  alterparam fo_code = $code
  reset
  tran 0.1n 400n
  let last = length(time) - 1
  let settle = abs(v(iin)[last] - v(iin)[0])
  if settle > $settle_worst
    set settle_worst = "$&settle"
  end
end
echo "p_settle_v = $settle_worst"
* P that has not settled fails the run: this measure cannot succeed,
* and the let after it makes signoff void the run
if $settle_worst > 1e-3
  meas tran p_unsettled when time=-1
  let p_unsettled_used = p_unsettled
end
.endc

.end
