{{ title }}
* ------------------------------------------------------------------------------
* switch.sp.j2   switch on-resistance and junctions against level
* ------------------------------------------------------------------------------

.lib "{{ library }}" {{ process }}
.temp {{ temp }}

* ==============================================================================
* Level, drop and supplies
* ==============================================================================
* Every switch has its source on the swept level and its drain 1 mV above it,
* so one dc sweep covers every switch and both supplies at once.
vlevel  level  0  0
vdrop   drop   0  {{ drop }}
{% for supply in supplies -%}
v{{ supply.node }}  {{ supply.node }}  0  {{ supply.vdd }}
{% endfor %}
* ==============================================================================
* Switches, one finger each
* ==============================================================================
* The current is read at both terminals and averaged by the reader, which
* cancels the junction leakage of the two equal diffusions.
{% for unit in units -%}
ed{{ unit.name }}  p{{ unit.name }}  level  drop  0  1
vd{{ unit.name }}  p{{ unit.name }}  d{{ unit.name }}  0
vs{{ unit.name }}  s{{ unit.name }}  level  0
{% if unit.boost is not none -%}
eg{{ unit.name }}  g{{ unit.name }}  level  {{ unit.supply }}  0  {{ unit.boost }}
{% endif -%}
x{{ unit.name }}  d{{ unit.name }}  {{ unit.gate }}  s{{ unit.name }}  {{ unit.body }}  {{ unit.model }} w={{ unit.w }} l={{ unit.l }} nf=1 ad={{ unit.ad }} as={{ unit.ad }} pd={{ unit.pd }} ps={{ unit.pd }}
{% endfor %}
.control
set num_threads=1
set filetype=binary
{% for line in saves -%}
save {{ line }}
{% endfor -%}
dc vlevel {{ level.start }} {{ level.stop }} {{ level.step }}
write {{ raw }}
quit
.endc

.end
