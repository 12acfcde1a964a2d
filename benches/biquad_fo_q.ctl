*ng_script
* ============================================================================
* biquad_fo_q.ctl
* fo and Q from the BP -3 dB points
* ============================================================================
*
* Script of the biquad benches, sourced in a .control block after an .ac
* sweep whose plot holds i(vbp):
*     source $ROOT/benches/biquad_fo_q.ctl
* signoff writes the project's root for $ROOT; gurnard_sizer.spice sets it
* as a variable of its own runs.
*
* It reads the BP peak, the two -3 dB points f_low and f_high around it,
* and leaves two vectors in the current plot: fo = sqrt(f_low*f_high) and
* q = fo/(f_high - f_low). A sweep without both -3 dB points fails the
* measures, and the lets after them make signoff void the run.

let bpmag = mag(i(vbp))
meas ac bp_peak max bpmag
let half = bp_peak / sqrt(2)
meas ac f_low when bpmag=$&half rise=1
meas ac f_high when bpmag=$&half fall=1
let fo = sqrt(f_low * f_high)
let q = fo / (f_high - f_low)
