swing bench: MO-CCCCTA npn13G2 VCE over the X-current swing
* ============================================================================
* swing.sp
* Highest and lowest npn13G2 VCE over the full X swing
* ============================================================================
*
* At the largest bias, IB = IS = 40 uA, X is swept by a DC current from
* -76 uA to +76 uA, 95 % of the class-A limit of 2*IB either way, with Y at
* AGND. Z feeds a load of VT/IB to AGND, so the pair sees up to 1.9*VT and
* swings too. The other outputs are held at AGND.
*
* Figures: vce_max_v and vce_min_v over every npn13G2 and every point, and
* the highest VCE of each device.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include ../netlist/ccccta.spice
.include ccccta_bias.inc

.param vdd=3.3 ibias=40u isum=40u rload=650

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
VY      y       agnd    0
IX      x       agnd    0
RZ      z       agnd    {rload}
VZ2     z2      agnd    0
VOP1    op1     agnd    0
VOP2    op2     agnd    0
VON1    on1     agnd    0
VON2    on2     agnd    0
XDUT    y x z z2 op1 op2 on1 on2 ib is vcasn vcasp vcasc agnd vdd 0 ccccta

* ============================================================================
* Measurement
* ============================================================================

.control
dc ix -76u 76u 1u
let vce_q1 = v(xdut.ycol) - v(xdut.e1)
let vce_q2 = v(xdut.m1) - v(xdut.e1)
let vce_q4 = v(xdut.m2) - v(xdut.m1)
let vce_q3 = v(xdut.xcol) - v(x)
let vce_qa = v(xdut.cola) - v(xdut.tail)
let vce_qb = v(xdut.colb) - v(xdut.tail)
set highest = -1
set lowest = 100
foreach device q1 q2 q4 q3 qa qb
  let high = vecmax(vce_$device)
  let low = vecmin(vce_$device)
  echo "vce_max_v_$device = $&high"
  if high > $highest
    set highest = $&high
  end
  if low < $lowest
    set lowest = $&low
  end
end
echo "vce_max_v = $highest"
echo "vce_min_v = $lowest"
.endc

.end
