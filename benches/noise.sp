noise bench: biquad core, LP output noise and its contributors
* ============================================================================
* noise.sp
* LP output noise density, integral and contributors
* ============================================================================
*
* The trim is searched first at 27 C and 3.3 V at the 5 MHz and Q = 1
* codes by benches/biquad_trim.inc, as in ac.sp; every figure below is
* taken at the corner's temperature and supply, trimmed, at the same codes.
*
* .noise needs a voltage output: HLP, a bench-only current-controlled
* source of 1 ohm on VLP, gives the LP current as a voltage, 1 V per A.
* Densities are in A/sqrt(Hz), each from a .noise of one point at its
* frequency; the integral runs from 1 kHz to 2*fo, 10 MHz.
*
* Contributors: the same .noise keeps each noise generator's integral, and
* the deck writes the whole noise2 plot as an ASCII raw file,
* noise_contributions.raw in the run folder. ngspice's control language
* cannot rank vectors by name, so benches/noise.py, the post script, sums
* each device's generators and prints the five largest.
*
* Figures:
*   trim_code            trim code that the search kept
*   lp_density_100khz    LP output noise density at 100 kHz, A/sqrt(Hz)
*   lp_density_1mhz      the same at 1 MHz
*   lp_density_5mhz      the same at 5 MHz
*   lp_noise_a           LP output noise, rms, 1 kHz to 10 MHz
* and from benches/noise.py:
*   contributor_1_a ...  rms of the five largest devices, largest first
*   contributor_1_pct    its share of the LP output noise power, in %

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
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
IIN     0       iin     dc 0 ac 1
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
* Corner, trimmed: densities
* ----------------------------------------------------------------------------

reset
noise v(nlp) iin lin 1 100k 100k
let density = onoise_spectrum
echo "lp_density_100khz = $&density"
noise v(nlp) iin lin 1 1meg 1meg
let density = onoise_spectrum
echo "lp_density_1mhz = $&density"
noise v(nlp) iin lin 1 5meg 5meg
let density = onoise_spectrum
echo "lp_density_5mhz = $&density"

* ----------------------------------------------------------------------------
* Integral and contributors, 1 kHz to 2*fo
* ----------------------------------------------------------------------------

* a summary every point keeps each generator's integral in noise2
noise v(nlp) iin dec 20 1k 10meg 1
let lp_noise = onoise_total
echo "lp_noise_a = $&lp_noise"
set filetype = ascii
write noise_contributions.raw
.endc

.end
