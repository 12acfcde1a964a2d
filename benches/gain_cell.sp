gain cell bench: ccccta_in output O against its linear law in Ix
* ============================================================================
* gain_cell.sp
* Gain-cell output against IS*Ix/(4*IB), to the class-A limit
* ============================================================================
*
* Y and ZN of ccccta_in share node P and X sits at AGND through the 0 V
* sense source VX, as in the biquad's input cell; a DC current into P sets
* Ix, the current that leaves X. X is held by a source and the drive goes
* into P because the cell reads Ix only through V(Y) against an X held at
* AGND: a current drawn from X with Y at AGND moves V(X) and leaves O
* nearly still.
*
* The drive BDRIVE closes a loop on the sensed Ix, so each point of the .dc
* sweep of VPERCENT sits at Ix = VPERCENT % of 2*IB, -90 % to +90 % in
* 1 % steps. O is the OP1 current into a 0 V load at AGND, counted positive
* out of the cell. The reference line is the tangent at Ix = 0,
* O0 + gain*Ix, with O0 and gain measured there: offset and gain error stay
* out of the deviation, which is then the nonlinearity alone, relative to
* the line's signal part gain*Ix.
*
* Past the class-A limit the loop is opened (VLOOP at 0) and IIN alone
* drives P with the current that would put Ix at -110 % of 2*IB on the
* small-signal drive slope; the deviation there is taken at that asked Ix.
*
* Figures:
*   gain_law           IS/(4*IB) of the bias sources
*   gain               dO/dIx at Ix = 0, central difference over +-1 %
*   offset_a           O0, the tangent's value at Ix = 0
*   drive_zero_a       drive into P that puts Ix at 0
*   deviation_pct      largest |O - O0 - gain*Ix|/|gain*Ix| in %, over
*                      every sweep point but Ix = 0
*   pair_pct           largest |pair-law deviation| in % at the same points:
*                      IS*x/(2 + x) against IS*x/2, x = Ix/(2*IB), which
*                      is -x/(2 + x) (review finding 2)
*   ix_a_POINT         sensed Ix at each table point, POINT minus_90 to
*                      plus_90 for -90 % to +90 % of 2*IB in 10 % steps
*   o_a_POINT          O at that point
*   deviation_pct_POINT  signed deviation of O from the tangent, in %
*   pair_pct_POINT     signed pair-law deviation at the same Ix, in %
*   residual_a         largest |Ix - target| over the sweep
*   past_pct           deviation at the drive that asks for Ix = -110 %
*   past_ix_a          Ix that the cell reaches there

* models for the project's own runs through gurnard_sizer.spice, which puts
* the kit's .spiceinit and ROOT beside the deck; signoff supplies its own
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
* the damper's capacitors in ccccta_in
.lib cornerCAP.lib cap_typ
.include ../netlist/ccccta_in.spice

* 5 MHz and Q = 1 codes at trim code 7; the code currents are those of 27 C
.param vdd=3.3 ib=4.06u is=16.25u
.temp 27
.options reltol=1e-6 abstol=1e-14

* ============================================================================
* Bias: currents, analog ground and cascode gates
* ============================================================================

VDD     vdd     0       {vdd}
IIB     vdd     ib      {ib}
IIS     vdd     is      {is}
VAGND   agnd    0       1.1

* Cascode gates as benches/biquad_bias.inc makes them: diodes at 2*IB
* VCASC: npn13G2 collectors 0.45 V above AGND
VCOL    vcol    agnd    0.45
ICASC   vdd     vcasc   {2 * ib}
XRCASC  vcasc   vcasc   vcol    0       sg13_hv_nmos w=40u l=0.5u ng=4
* VCASN: output sink drains 0.6 V above VSS
VSNK    vsnk    0       0.6
ICASN   vdd     vcasn   {2 * ib}
XRCASN  vcasn   vcasn   vsnk    0       sg13_hv_nmos w=20u l=0.5u ng=2
* VCASP: output source drains 1.2 V below VDD
VSRC    vdd     vsrc    1.2
ICASP   vcasp   0       {2 * ib}
XRCASP  vcasp   vcasp   vsrc    vdd     sg13_hv_pmos w=20u l=0.5u ng=2

* ============================================================================
* Circuit
* ============================================================================

* Drive loop on the sensed Ix
* VPERCENT sets the target in % of 2*IB; VLOOP at 1 closes the loop, at 0
* opens it. VTRIM and VSCALE feed forward the drive at Ix = 0 and
* 1/(dIx/dIin), so the loop gain stays at 10: at 100 the first operating
* point, at -90 %, does not converge.
VPERCENT percent 0      0
VLOOP   loop    0       1
VTRIM   trim    0       0
VSCALE  scale   0       1
BDRIVE  0       drive   i = v(loop) * (v(trim) + {2 * ib / 100} * v(percent) * v(scale)
+                       + 10 * ({2 * ib / 100} * v(percent) - i(VX)))
IIN     0       drive   dc 0
VIN     drive   p       0
VX      x       agnd    0
VOP1    op1     agnd    0
VOP2    op2     agnd    0
VOP3    op3     agnd    0
VON1    on1     agnd    0
* DAMP at VSS: the damper's second snubber off, as at the 5 MHz code
XDUT    p x p op1 op2 op3 on1 ib is 0 vcasn vcasp vcasc agnd vdd 0 ccccta_in

* ============================================================================
* Measurement
* ============================================================================

.control

* ----------------------------------------------------------------------------
* Sweep of Ix over 90 % of the class-A limit
* ----------------------------------------------------------------------------

let full = 2 * @iib[dc]
let law = @iis[dc] / (4 * @iib[dc])
set full = "$&full"
echo "gain_law = $&law"

* first pass sets the feed-forward of the second
dc vpercent -90 90 1
let slope = (i(vx)[91] - i(vx)[89]) / (i(vin)[91] - i(vin)[89])
let drive_zero = i(vin)[90] - i(vx)[90] / slope
let scale = 1 / slope
alter vtrim dc = $&drive_zero
alter vscale dc = $&scale
dc vpercent -90 90 1
let percent = v(percent)
let ix = i(vx)
let o = i(vop1)
let drive = i(vin)
let target = percent * $full / 100
let residual = vecmax(abs(ix - target))
echo "residual_a = $&residual"

* tangent at Ix = 0: points 89, 90, 91 are -1 %, 0 and +1 %
let gain = (o[91] - o[89]) / (ix[91] - ix[89])
let offset = o[90] - gain * ix[90]
let slope = (ix[91] - ix[89]) / (drive[91] - drive[89])
let drive_zero = drive[90] - ix[90] / slope
echo "gain = $&gain"
echo "offset_a = $&offset"
echo "drive_zero_a = $&drive_zero"

* deviation from the tangent
* Put a 1 A denominator at Ix = 0, where the deviation is 0/0; the mask
* then clears that point.
let counted = percent ne 0
let line = gain * ix
let deviation = 100 * (o - offset - line) / (line + 1 - counted) * counted
let x = ix / $full
let pair = -100 * x / (2 + x) * counted
let worst = vecmax(abs(deviation))
let worst_pair = vecmax(abs(pair))
echo "deviation_pct = $&worst"
echo "pair_pct = $&worst_pair"

* table: every 10 %
set labels = ( minus_90 minus_80 minus_70 minus_60 minus_50 minus_40 minus_30 minus_20 minus_10
+ plus_10 plus_20 plus_30 plus_40 plus_50 plus_60 plus_70 plus_80 plus_90 )
set points = ( 0 10 20 30 40 50 60 70 80 100 110 120 130 140 150 160 170 180 )
set index = 1
foreach label $labels
  set point = $points[$index]
  let value = ix[$point]
  echo "ix_a_$label = $&value"
  let value = o[$point]
  echo "o_a_$label = $&value"
  let value = deviation[$point]
  echo "deviation_pct_$label = $&value"
  let value = pair[$point]
  echo "pair_pct_$label = $&value"
  let index = $index + 1
  set index = "$&index"
end

* ----------------------------------------------------------------------------
* Past the class-A limit: loop open, the drive for Ix = -110 % of 2*IB
* ----------------------------------------------------------------------------

let asked = -1.1 * $full
let past = drive_zero + asked / slope
let step = past / 20
set asked = "$&asked"
set past = "$&past"
set step = "$&step"
set gain = "$&gain"
set offset = "$&offset"
alter vloop dc = 0
dc iin 0 $past $step
let end = length(i(vx)) - 1
let line = $gain * $asked
let deviation = 100 * (i(vop1)[end] - $offset - line) / line
echo "past_pct = $&deviation"
let value = i(vx)[end]
echo "past_ix_a = $&value"
.endc

.end
