*ng_script
* ============================================================================
* biquad_hf_peak.ctl
* Out-of-band peak of HP, BR and AP
* ============================================================================
*
* Script of the biquad benches, sourced in a .control block after an .ac
* sweep to 300 MHz whose plot holds i(vhp), i(vbr) and i(vap), with the
* code's nominal fo in Hz set first:
*     set hf_fo = 5e6
*     source $ROOT/benches/biquad_hf_peak.ctl
* signoff writes the project's root for $ROOT; gurnard_sizer.spice sets it
* as a variable of its own runs.
*
* It leaves the vector hf_peak in the current plot: the highest of |HP|,
* |BR| and |AP| from 4*fo to 300 MHz over |BR| at fo/10, in dB (review
* finding S9). Each output's highest is the larger of its value at 4*fo
* and its highest sweep point above it. An ideal biquad at Q = 4 reads
* +0.5 dB, HP at 4*fo.
*
* A sweep that misses fo/10, 4*fo or 300 MHz fails the run: the first two
* through their find measures, the last through a measure that waits for
* a negative magnitude (hf_short), each followed by a let that uses it.
* Check the sweep's end by its last frequency: a meas max over a window
* without a sweep point reads 0 and does not fail, and a find at 300 MHz
* fails on the sweep's last point, which ngspice puts a few uHz under its
* stop frequency.

* ----------------------------------------------------------------------------
* Window and reference
* ----------------------------------------------------------------------------

let hf_from = 4 * $hf_fo
let hf_low = $hf_fo / 10
set hf_from = "$&hf_from"
set hf_low = "$&hf_low"
set hf_to = 300e6
let hf_hpmag = mag(i(vhp))
let hf_brmag = mag(i(vbr))
let hf_apmag = mag(i(vap))

* reference: |BR| at fo/10
meas ac hf_br_low find hf_brmag at=$hf_low

* sweep end within 0.1 % of 300 MHz
let hf_last = real(frequency[length(frequency) - 1])
if hf_last < 0.999 * $hf_to
  meas ac hf_short when hf_brmag=-1
  let hf_short_used = hf_short
end

* ----------------------------------------------------------------------------
* Highest of each output, then of the three
* ----------------------------------------------------------------------------

meas ac hp_at_from find hf_hpmag at=$hf_from
meas ac br_at_from find hf_brmag at=$hf_from
meas ac ap_at_from find hf_apmag at=$hf_from
meas ac hp_above max hf_hpmag from=$hf_from to=$hf_to
meas ac br_above max hf_brmag from=$hf_from to=$hf_to
meas ac ap_above max hf_apmag from=$hf_from to=$hf_to
let hf_tops = vector(6)
let hf_tops[0] = hp_at_from
let hf_tops[1] = br_at_from
let hf_tops[2] = ap_at_from
let hf_tops[3] = hp_above
let hf_tops[4] = br_above
let hf_tops[5] = ap_above
let hf_peak = 20 * log10(vecmax(hf_tops) / hf_br_low)
