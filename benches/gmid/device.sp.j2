{{ title }}
* ------------------------------------------------------------------------------
* device.sp.j2   one-finger gm/ID sweep of one device and corner
* ------------------------------------------------------------------------------

.lib "{{ library }}" {{ process }}
.temp {{ temp }}

* ==============================================================================
* Sweep sources
* ==============================================================================
* Every instance follows the two swept sources through unity-gain VCVS, so one
* two-dimensional dc sweep covers each length and source-bulk voltage at once.
vgs  gate  0  0
vds  drain 0  0

* ==============================================================================
* Devices, body at 0 V
* ==============================================================================
{% for unit in units -%}
vs{{ unit.name }}  s{{ unit.name }}  0  {{ unit.source }}
eg{{ unit.name }}  g{{ unit.name }}  s{{ unit.name }}  gate   0  {{ sign }}
ed{{ unit.name }}  d{{ unit.name }}  s{{ unit.name }}  drain  0  {{ sign }}
x{{ unit.name }}  d{{ unit.name }}  g{{ unit.name }}  s{{ unit.name }}  0  {{ model }} w={{ w }} l={{ unit.l }} nf=1 ad={{ ad }} as={{ ad }} pd={{ pd }} ps={{ pd }}
{% endfor %}
.control
set num_threads=1
set filetype=binary
{% for line in saves -%}
save {{ line }}
{% endfor -%}
dc vgs {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} vds {{ vds.start }} {{ vds.stop }} {{ vds.step }}
write {{ raw }}
* The operating-point capacitances leave out the overlaps, so the model card
* of each length's bin is printed for them.
{% for unit in overlap_units -%}
showmod m.x{{ unit }}.m{{ model }} : cgso cgdo cgbo
{% endfor -%}
quit
.endc

.end
