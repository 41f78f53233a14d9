{{ title }}
* ------------------------------------------------------------------------------
* points.sp.j2   direct operating points of table devices
* ------------------------------------------------------------------------------

.lib "{{ library }}" {{ process }}
.temp {{ temp }}

* ==============================================================================
* Devices, body at 0 V
* ==============================================================================
{% for unit in units -%}
vs{{ unit.name }}  s{{ unit.name }}  0  {{ unit.source }}
vg{{ unit.name }}  g{{ unit.name }}  0  {{ unit.gate }}
vd{{ unit.name }}  d{{ unit.name }}  0  {{ unit.drain }}
x{{ unit.name }}  d{{ unit.name }}  g{{ unit.name }}  s{{ unit.name }}  0  {{ unit.model }} w={{ unit.w }} l={{ unit.l }} nf=1 ad={{ unit.ad }} as={{ unit.ad }} pd={{ unit.pd }} ps={{ unit.pd }}
{% endfor %}
.control
set num_threads=1
set filetype=binary
{% for line in saves -%}
save {{ line }}
{% endfor -%}
op
write {{ raw }}
quit
.endc

.end
