* {{ generated }}
*-----------------------------------------------------------------------------
* rail_clamp_2x.spice : 2xVDD-tolerant RC rail clamp, schematic
*-----------------------------------------------------------------------------

.subckt rail_clamp_2x VDD_H VDD VSS

* main clamp stack
XMT   VDD_H top   mid   mid   sky130_fd_pr__nfet_01v8 {{ fet("MT") }}
XMB   mid   gate  VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MB") }}

* trigger drivers and keeper
XMP1  top   rc    VDD_H VDD_H sky130_fd_pr__pfet_01v8 {{ fet("MP1") }}
XMP2  gate  bias  top   top   sky130_fd_pr__pfet_01v8 {{ fet("MP2") }}
XMK   gate  bias  VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MK") }}

* release, in its own p-well at VDD
XMR   top   rc    VDD   VDD   sky130_fd_pr__nfet_01v8 {{ fet("MR") }}

* start-up and bias stack, each in its own n-well
XMS1  sb1   sb1   VDD_H VDD_H sky130_fd_pr__pfet_01v8 {{ fet("MS") }}
XMS2  cmid  cmid  sb1   sb1   sky130_fd_pr__pfet_01v8 {{ fet("MS") }}
XMS3  sb3   sb3   cmid  cmid  sky130_fd_pr__pfet_01v8 {{ fet("MS") }}
XMS4  VSS   VSS   sb3   sb3   sky130_fd_pr__pfet_01v8 {{ fet("MS") }}

* RC detection, resistors over the n-well at VDD
{% for line in resistor("R1", "VDD_H", "rc", "VDD") -%}
{{ line }}
{% endfor -%}
XC1   rc    cmid  sky130_fd_pr__cap_mim_m3_1 {{ mim("C1") }}
XC2   cmid  VSS   sky130_fd_pr__cap_mim_m3_1 {{ mim("C2") }}
{% for line in resistor("RM", "mid", "VDD", "VDD") -%}
{{ line }}
{% endfor %}
* gate holds
{% for line in resistor("RT", "top", "VDD", "VDD") -%}
{{ line }}
{% endfor -%}
{% for line in resistor("R2", "VDD", "bias", "VDD") -%}
{{ line }}
{% endfor %}
.ends rail_clamp_2x
