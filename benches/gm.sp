gm bench: MO-CCCCTA transconductance against IS/(2*VT)
* ============================================================================
* gm.sp
* gm of the ccccta over IS, against IS/(2*VT)
* ============================================================================
*
* Y and X sit at AGND. Z is driven 1 V (ac) from AGND and every O output is
* held at AGND, so gm at an output is its current at 1 kHz: a +O copy
* sources Re(I) and a -O copy sinks it. VT is taken at the run's
* temperature, read from temper.
*
* Figures: err_pct, the largest |gm/(IS/(2*VT)) - 1| in % over IS and over
* the four O copies, and gm_s_IS, the mean of the four, at each IS.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include ../netlist/ccccta.spice
.include ccccta_bias.inc

.param vdd=3.3 ibias=10u isum=10u

* ============================================================================
* Circuit
* ============================================================================

VDD     vdd     0       {vdd}
VY      y       agnd    0
VX      x       agnd    0
VZ      z       agnd    dc 0 ac 1
VZ2     z2      agnd    0
VOP1    op1     agnd    0
VOP2    op2     agnd    0
VON1    on1     agnd    0
VON2    on2     agnd    0
XDUT    y x z z2 op1 op2 on1 on2 ib is vcasn vcasp vcasc agnd vdd 0 ccccta

* temperature sense
BTEMP   tsense  0       v=temper
RTEMP   tsense  0       1k

* ============================================================================
* Measurement
* ============================================================================

.control
op
let kelvin = v(tsense) + 273.15
set kelvin = $&kelvin
set worst = -1
foreach current 2u 4u 10u 20u 40u
  alterparam isum = $current
  reset
  ac lin 1 1k 1k
  let ideal = $current / (2 * 8.617333262e-5 * $kelvin)
  let gm_op1 = real(i(vop1))
  let gm_op2 = real(i(vop2))
  let gm_on1 = -real(i(von1))
  let gm_on2 = -real(i(von2))
  let gm = (gm_op1 + gm_op2 + gm_on1 + gm_on2) / 4
  echo "gm_s_$current = $&gm"
  echo "gm_ideal_s_$current = $&ideal"
  foreach copy gm_op1 gm_op2 gm_on1 gm_on2
    let err = 100 * abs($copy / ideal - 1)
    if err > $worst
      set worst = $&err
    end
  end
end
echo "err_pct = $worst"
.endc

.end
