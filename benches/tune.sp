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
* fo and Q come from the BP response through benches/biquad_fo_q.ctl, as
* in ac.sp: its peak, the two -3 dB points f1 and f2 around it,
* fo = sqrt(f1*f2) and Q = fo/(f2 - f1).
*
* Then fo codes 1, 11 and 21, each at the Q = 2 and Q = 4 codes, run the
* same sweep at 400 points a decade, and Q is read against the code's
* value: at 100 points the narrow band of the Q = 4 code reads Q about
* 1 % low.
*
* Then fo codes 1, 11 and 21, each at the Q = 0.5 and Q = 1 codes, run an
* .ac sweep of 100 points a decade from fo/20 to 300 MHz (fo = N*0.5 MHz,
* the code's nominal) for the out-of-band peak of HP, BR and AP through
* benches/biquad_hf_peak.ctl, as in ac.sp. Code 11 damped the least on the
* previous core, where DAMP had just closed the snubber's second branch
* (review finding B6); DAMP now biases the damper's second snubber there.
* The Q = 0.5 code's fo and Q come from the same sweep, since its BP band
* reaches about 2.4*fo.
*
* Figures:
*   trim_code      trim code that the trim kept
*   trim_margin_codes
*                  codes from it to the nearer end of 0 to 15
*   fo_nN_hz       fo at fo code N (fo_n1_hz ... fo_n21_hz)
*   q_nN           Q at fo code N (q_n1 ... q_n21)
*   fo_low_hz      fo at fo code 1
*   fo_high_hz     fo at fo code 21
*   q_dev_pct      largest 100*|Q/1 - 1| over the codes
*   fo_nN_qK_hz, q_nN_qK
*                  fo and Q at fo code N (1, 11, 21) and the Q code
*                  named K: q05, q2 and q4 for the Q = 0.5, 2 and 4 codes
*   q_dev_codes_pct
*                  largest 100*|Q/Qcode - 1| over those nine
*   hf_peak_nN_qK_db
*                  highest |HP|, |BR| and |AP| from 4*fo to 300 MHz over
*                  |BR| at fo/10, dB, at fo code N (1, 11, 21); K = 05
*                  and 1 for the Q = 0.5 and 1 codes (review finding S9)
*   hf_peak_db     largest of the six
*   p_settle_v     largest peak-to-peak of V(P) over the last quarter of
*                  a 400 ns .tran after a 10 nA, 1 ns pulse, at fo codes
*                  1 and 21 (benches/biquad_settle.ctl)
*   p_shift_v      largest |V(P)| change from start to end of that .tran
*
* A P that rings or latches by more than 1 mV after the pulse fails the
* run, as in ac.sp. A code whose BP response has no -3 dB point inside its
* sweep fails the run too: fo and Q use both. So does an hf_peak sweep
* without fo/10, 4*fo or 300 MHz.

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
  source $ROOT/benches/biquad_fo_q.ctl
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
* Corner, trimmed: Q at fo codes 1, 11 and 21, Q = 2 and 4 codes
* ----------------------------------------------------------------------------

* Q codes 0 to 3 are named q05, q1, q2 and q4 in the figures, and run at
* Q of 0.5, 1, 2 and 4
set q_names = ( q05 q1 q2 q4 )
set q_codes_values = ( 0.5 1 2 4 )
* largest |Q/Qcode - 1| kept, whatever the order of the codes
set q_codes_worst = 0
foreach code 1 11 21
  alterparam fo_code = $code
  foreach tune_q 2 3
    alterparam q_code = $tune_q
    reset
    let f_start = $code * 0.1e6
    let f_stop = $code * 2.5e6
    ac dec 400 $&f_start $&f_stop
    source $ROOT/benches/biquad_fo_q.ctl
    let position = $tune_q + 1
    set q_name = $q_names[$&position]
    set q_target = $q_codes_values[$&position]
    echo "fo_n{$code}_{$q_name}_hz = $&fo"
    echo "q_n{$code}_{$q_name} = $&q"
    let q_dev = 100 * abs(q / $q_target - 1)
    if q_dev > $q_codes_worst
      set q_codes_worst = "$&q_dev"
    end
  end
end

* ----------------------------------------------------------------------------
* Corner, trimmed: hf_peak at fo codes 1, 11 and 21, Q = 0.5 and 1 codes
* ----------------------------------------------------------------------------

* largest hf_peak kept, whatever the order of the codes
set hf_worst = -1e99
foreach code 1 11 21
  alterparam fo_code = $code
  foreach hf_q 0 1
    alterparam q_code = $hf_q
    reset
    let fo_nominal = $code * 0.5e6
    let f_start = fo_nominal / 20
    set hf_fo = "$&fo_nominal"
    ac dec 100 $&f_start 300meg
    source $ROOT/benches/biquad_hf_peak.ctl
    let position = $hf_q + 1
    set q_name = $q_names[$&position]
    echo "hf_peak_n{$code}_{$q_name}_db = $&hf_peak"
    if hf_peak > $hf_worst
      set hf_worst = "$&hf_peak"
    end
    * Q = 0.5 code: fo and Q from the same sweep
    if $hf_q = 0
      source $ROOT/benches/biquad_fo_q.ctl
      echo "fo_n{$code}_q05_hz = $&fo"
      echo "q_n{$code}_q05 = $&q"
      let q_dev = 100 * abs(q / $q_codes_values[1] - 1)
      if q_dev > $q_codes_worst
        set q_codes_worst = "$&q_dev"
      end
    end
  end
end
echo "hf_peak_db = $hf_worst"
echo "q_dev_codes_pct = $q_codes_worst"
* back to the Q = 1 code and fo code 21, as the fo and Q loop left them
alterparam q_code = 1
alterparam fo_code = 21

* ----------------------------------------------------------------------------
* Corner, trimmed, Q = 1 code: settling at fo codes 1 and 21
* ----------------------------------------------------------------------------

set settle_fo_codes = ( 1 21 )
set settle_q_codes = ( 1 )
source $ROOT/benches/biquad_settle.ctl
.endc

.end
