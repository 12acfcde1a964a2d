*ng_script
* ============================================================================
* biquad_settle.ctl
* Settling of P after a pulse, every code pair
* ============================================================================
*
* Script of the biquad benches, sourced as the last step of their .control
* block:
*     set settle_fo_codes = ( 10 )
*     set settle_q_codes = ( 1 3 0 )
*     source $ROOT/benches/biquad_settle.ctl
* signoff writes the project's root for $ROOT; gurnard_sizer.spice sets it
* as a variable of its own runs.
*
* The deck defines the parameters fo_code, q_code and kick, and the pulse
* source IKICK into P with height {kick} at 10 ns, 1 ns wide; it leaves
* every other input at zero. At each pair of an fo code and a Q code, from
* the operating point, a 10 nA pulse and a .tran of settle_stop; two
* readings of V(P):
*   swing   peak-to-peak over the last quarter of the record, 300 to 400 ns
*           by default, which a ring shows whatever value it ends at
*           (review S7)
*   shift   |V(P) at the end - V(P) at 0|, which a latch to another level
*           shows
*
* Options, control variables that the deck sets before the source line;
* unset, each keeps the behaviour above:
*   settle_stop     record length in s, 400e-9 unset
*   settle_each     set: echo the swing of each pair as well,
*                   p_settle_v_f<fo code>_q<Q code>, e.g. p_settle_v_f20_q3
*   settle_judged   set: a swing or shift above 1 mV leaves the run whole;
*                   the figures are printed and a signoff row judges them
*
* Figures:
*   p_settle_v   largest swing over the pairs
*   p_shift_v    largest shift over the pairs
*
* Unless settle_judged is set, either above 1 mV fails the run through a
* measure that waits for a time of -1 s, which even a runaway P cannot
* meet, and a let that uses it: signoff voids a run only for a failed
* measure that other lines use.

* ----------------------------------------------------------------------------
* Record and limit
* ----------------------------------------------------------------------------

if $?settle_stop
  let settle_stop = $settle_stop
else
  let settle_stop = 400e-9
end
let settle_from = 0.75 * settle_stop
let settle_limit = 1e-3
set settle_grid = ( 0.1n "$&settle_stop" )
set settle_from = "$&settle_from"
set settle_to = "$&settle_stop"
set settle_limit = "$&settle_limit"

* ----------------------------------------------------------------------------
* Each code pair
* ----------------------------------------------------------------------------

set settle_swing_worst = 0
set settle_shift_worst = 0
set settle_count = 0
foreach settle_fo $settle_fo_codes
  foreach settle_q $settle_q_codes
    alterparam fo_code = $settle_fo
    alterparam q_code = $settle_q
    alterparam kick = 10n
    reset
    * drop the previous pair's record: the full grid's 84 records held
    * 5 GB in one run; the last one stays for the verdict's measures
    if $settle_count > 0
      destroy $settle_plot
    end
    tran $settle_grid
    set settle_plot = $curplot
    let settle_next = $settle_count + 1
    set settle_count = "$&settle_next"
    * V(P) from its start value: meas keeps seven digits, which on 1.1 V
    * itself would read the swing in steps of 1 uV
    let p_moved = v(iin) - v(iin)[0]
    meas tran settle_top max p_moved from=$settle_from to=$settle_to
    meas tran settle_bottom min p_moved from=$settle_from to=$settle_to
    let swing = settle_top - settle_bottom
    let last = length(time) - 1
    let shift = abs(p_moved[last])
    if $?settle_each
      echo "p_settle_v_f{$settle_fo}_q{$settle_q} = $&swing"
    end
    if swing > $settle_swing_worst
      set settle_swing_worst = "$&swing"
    end
    if shift > $settle_shift_worst
      set settle_shift_worst = "$&shift"
    end
  end
end
alterparam kick = 0
echo "p_settle_v = $settle_swing_worst"
echo "p_shift_v = $settle_shift_worst"

* ----------------------------------------------------------------------------
* Verdict
* ----------------------------------------------------------------------------

* settle_judged set: no verdict here, a signoff row judges the figures
if $?settle_judged
else
  if $settle_swing_worst > $settle_limit
    meas tran p_unsettled when time=-1
    let p_unsettled_used = p_unsettled
  end
  if $settle_shift_worst > $settle_limit
    meas tran p_shifted when time=-1
    let p_shifted_used = p_shifted
  end
end
