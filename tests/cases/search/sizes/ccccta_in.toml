# ============================================================================
# ccccta_in.toml
# Device sizes of ccccta_in, the biquad's input cell
# ============================================================================

# ============================================================================
# Variant
# ============================================================================

[cell]
name           = "ccccta_in"
kit            = "ihp-sg13g2"
z              = 0            # Z copies, sourcing Ix
z_inverted     = 1            # inverted Z copies, sinking Ix
o_plus         = 3            # +O copies, sourcing IS*Ix/(4*IB)
o_minus        = 1            # -O copies, sinking IS*Ix/(4*IB)
transconductor = "gain_cell"  # O = IS*Ix/(4*IB), review finding 2
sink_cascode   = true         # BR and LP path gains matched, section 4.8

# ============================================================================
# npn13G2 emitter counts (Nx)
# ============================================================================

# The X follower and the gain cell are 16 single-emitter instances at each
# position. The follower then runs at a quarter of the loop's current
# density, so P sits VT*ln(4), about 36 mV, under X (AGND) at Ix = 0; Rx
# is VT/(2*IB) still. The operating points of the parallel instances
# converged at every corner without a simulator option (doc/biquad.md,
# section 4.4).
[npn]
loop     = 2            # Y follower and the two loop diodes, at IB
follower = 1            # X follower and gain-cell follower XQF, at 2*IB
pair     = 4            # transconductor pair, at IS/2 each (unused here)
gain     = 1            # gain-cell diode and output device, at IS/2

# Independent instances at each gain-cell position (XQ3, XQF, XQD, XQO):
# the kit draws each instance's area with 10 % sigma whatever its Nx, and
# Q goes as A3*AD/(AF*AO) (doc/biquad.md, section 4.4)
[npn.instances]
follower = 16
gain     = 16

# ============================================================================
# P damper: feed-forward capacitor and snubbers on Y, cap_cmim squares
# ============================================================================

# The loop through Y (P in the biquad) rang from 10 to 180 MHz, worst at
# the Q = 0.5 code. The feed-forward capacitor takes the loop diodes out
# of the path to the 32 follower bases on m2 at high frequency; the
# snubbers' diodes run at IB, so their resistance follows Rx over the
# codes. DAMP biases the second from fo code 11, where the highest
# currents left the first alone short of damping (doc/biquad.md,
# section 4.2).
[damper]
feedforward_width         = "21.6u"     # 0.70 pF, Y to m2
feedforward_length        = "21.6u"
capacitor_width           = "23u"       # 0.80 pF, every code
capacitor_length          = "23u"
switched_capacitor_width  = "18.2u"     # 0.50 pF, fo codes 11 and up
switched_capacitor_length = "18.2u"
switch_width              = "1u"        # leg switch and DAMP inverter
switch_length             = "0.45u"

# ============================================================================
# Current cuts: each a copy over its diode (doc/design.md, section 5.2)
# ============================================================================

# The na and nb sink diodes carry half the current of their copies: at
# 1:4 their poles moved the AP crossing to 5.03 % at slow_cold_rcmin, at
# 1:2 to 4.88 %. The PMOS IB diode keeps the full current: at 1:4 and 1:2
# the operating point failed at the low fo codes and in a mismatch sample.
# The gain cell's follower XQF keeps its full current: a cut to a quarter
# raised the gain by 15 % (doc/biquad.md, section 4.3).
[ratios]
sink_diode = 2

# ============================================================================
# MOS devices: finger width, length, fingers of one unit
# ============================================================================

# A unit is a count of fingers of one width; a mirror ratio repeats the
# unit's fingers, never m=. The damping path is grown for Q under mismatch
# (doc/biquad.md, section 4.10): the DC references (IS diode and IS/2
# sinks four times in gate area, pb mirror twice) long, since they carry no
# signal; the signal mirrors (pa, na and nb, the inverted Z) four times,
# which costs excess phase. The IS diode keeps the IS/2 sinks' length, so
# their ratio holds. Keep the pb mirror fast: at 4 um by 4 um fingers its
# pole fell into the band, the IS1 pin's noise no longer cancelled between
# XMNH2 and XMPG, and the LP noise rose by 30 % (section 5.8).
[nmos.bias]             # IB diode and its sinks (IB, 2*IB)
width   = "5u"
length  = "2u"
fingers = 4

[nmos.tail]             # IS diode and the pair's tail, at 0.3 V drain
width   = "10u"
length  = "8u"
fingers = 4

[nmos.half]             # IS/2 sinks of the gain cell, half the tail
width   = "10u"
length  = "8u"
fingers = 2

[nmos.mirror]           # pair-current diodes and their copies
width   = "1u"
length  = "1u"
fingers = 4

[nmos.inverted]         # inverted-Z diode and its copies, at 2*IB + Ix
width   = "4u"
length  = "1u"
fingers = 4

[nmos.cascode]          # output sink cascodes, gate VCASN
width   = "2u"
length  = "0.5u"
fingers = 2

[nmos.collector]        # npn13G2 collector cascodes, gate VCASC
width   = "2u"
length  = "0.5u"
fingers = 4

[pmos.x]                # X-follower mirror diode and its Z copies
width   = "4u"
length  = "0.5u"
fingers = 4

[pmos.pair]             # pair-collector mirror diodes and their O copies
width   = "2u"
length  = "1u"
fingers = 4

[pmos.reference]        # pb diode and its copies, the gain cell's standing IS/2
width   = "2u"
length  = "2u"
fingers = 4

[pmos.bias]             # IB diode, the loop source and standing 2*IB sources
width   = "5u"
length  = "1u"
fingers = 1

[pmos.cascode]          # output source cascodes, gate VCASP
width   = "1u"
length  = "0.5u"
fingers = 4
