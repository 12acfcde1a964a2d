{#- ===========================================================================
    capacitors.spice.j2
    C1 and C2 of the biquad as cap_cmim units
    =========================================================================== -#}
* ============================================================================
* capacitors
* C1 and C2: {{ c1_units }} and {{ c2_units }} cap_cmim units, {{ dummies }} dummy units
* ============================================================================
*
* Each unit is w={{ width }} l={{ length }}, about {{ unit_pf }} pF at cap_typ.
* Top plates (PLUS) on C1 and C2, bottom plates on {{ ground }}. The dummies
* ring the {{ rows }} by {{ columns }} array and have both plates on {{ ground }},
* as the layout ties them.

.subckt capacitors C1 C2 {{ ground }}

* ============================================================================
* C1
* ============================================================================

{% for index in range(1, c1_units + 1) -%}
XC1U{{ index }} C1 {{ ground }} cap_cmim w={{ width }} l={{ length }}
{% endfor %}
* ============================================================================
* C2
* ============================================================================

{% for index in range(1, c2_units + 1) -%}
XC2U{{ index }} C2 {{ ground }} cap_cmim w={{ width }} l={{ length }}
{% endfor %}
* ============================================================================
* Dummy ring
* ============================================================================

{% for index in range(1, dummies + 1) -%}
XCDU{{ index }} {{ ground }} {{ ground }} cap_cmim w={{ width }} l={{ length }}
{% endfor %}
.ends capacitors
