biquad macromodel: ac of the five outputs and the poles
* ============================================================================
* biquad_ac.sp (tests/cases/macromodel)
* Five outputs at nine frequencies, and the poles
* ============================================================================
*
* Test deck for tests/test_model.py, which writes ../netlist/biquad_macro.param
* with the element values (.param) and the sweep ends fstart and fstop
* (.csparam, fo/10 and 10*fo). A 1 A (ac) current enters IIN; each output
* is sourced into a 0 V source to AGND, so I(Vxx) is the output current.
*
* Figures: f_K and OUT_re_K, OUT_im_K for K = 0 to 8 and OUT of lp, bp,
* br, hp, ap; pole_re_K and pole_im_K (rad/s) for K = 1 to 3.

.include ../netlist/biquad_macro.param
.include ccccta_macro.spice
.include biquad_macro.spice

* ============================================================================
* Circuit
* ============================================================================

VAGND   agnd    0       0
IIN     agnd    iin     dc 0 ac 1
VLP     lp      agnd    0
VBP     bp      agnd    0
VBR     br      agnd    0
VHP     hp      agnd    0
VAP     ap      agnd    0
XBQ     iin     lp      bp      br      hp      ap      agnd    biquad_macro

* ============================================================================
* Measurement
* ============================================================================

.control
* nine points, fo/10 to 10*fo
ac dec 4 $&fstart $&fstop
let point = 0
while point < length(frequency)
  let f = real(frequency[point])
  echo "f_{$&point} = $&f"
  foreach output lp bp br hp ap
    let value = i(v$output)[point]
    let re = real(value)
    let im = imag(value)
    echo "{$output}_re_{$&point} = $&re"
    echo "{$output}_im_{$&point} = $&im"
  end
  let point = point + 1
end

* poles of the input impedance: pz fails on a subcircuit's inner node
pz iin 0 iin 0 cur pol
foreach index 1 2 3
  let re = real(pole($index))
  let im = imag(pole($index))
  echo "pole_re_$index = $&re"
  echo "pole_im_$index = $&im"
end
.endc

.end
