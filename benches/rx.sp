rx bench: MO-CCCCTA X resistance against VT/(2*IB)
* ============================================================================
* rx.sp
* Rx of the ccccta over IB, against VT/(2*IB)
* ============================================================================
*
* Y sits at AGND and X carries no DC current, as X1 and X2 do in the
* biquad once its loop has settled. A 1 A (ac) test current leaves X, and
* Rx = -Re(V(X)) at 1 kHz. VT is taken at the run's temperature, read from
* temper.
*
* Figures: err_pct, the largest |Rx/(VT/(2*IB)) - 1| in %; rx_ohm_IB and
* offset_v_IB, V(X) - V(Y) at zero X current, at each IB.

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
IX      x       agnd    dc 0 ac 1
VZ      z       agnd    0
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
  alterparam ibias = $current
  reset
  op
  let offset = v(x) - v(y)
  echo "offset_v_$current = $&offset"
  ac lin 1 1k 1k
  let ideal = 8.617333262e-5 * $kelvin / (2 * $current)
  let rx = -real(v(x))
  let err = 100 * abs(rx / ideal - 1)
  echo "rx_ohm_$current = $&rx"
  echo "rx_ideal_ohm_$current = $&ideal"
  if err > $worst
    set worst = $&err
  end
end
echo "err_pct = $worst"
.endc

.end
