* {{ generated }}
*-----------------------------------------------------------------------------
* rail_clamp_1x.spice : 1.8 V RC rail clamp, schematic
*-----------------------------------------------------------------------------

.subckt rail_clamp_1x VDD VSS

* main clamp
XMN   VDD   gate  VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MN") }}

* inverter chain, first stage skewed high
XMP1  n1    rc    VDD   VDD   sky130_fd_pr__pfet_01v8 {{ fet("MP1") }}
XMN1  n1    rc    VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MN1") }}
XMP2  n2    n1    VDD   VDD   sky130_fd_pr__pfet_01v8 {{ fet("MP2") }}
XMN2  n2    n1    VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MN2") }}
XMP3  gate  n2    VDD   VDD   sky130_fd_pr__pfet_01v8 {{ fet("MP3") }}
XMN3  gate  n2    VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MN3") }}

* gate coupling, an inverted pfet from VDD to the clamp gate
XMC   VDD   gate  VDD   VDD   sky130_fd_pr__pfet_01v8 {{ fet("MC") }}

* gate release, on while rc is high
XMG   gate  rc    VSS   VSS   sky130_fd_pr__nfet_01v8 {{ fet("MG") }}

* RC detection, resistor over the substrate
{% for line in resistor("R1", "VDD", "rc", "VSS") -%}
{{ line }}
{% endfor -%}
XC1   rc    VSS   sky130_fd_pr__cap_mim_m3_1 {{ mim("C1") }}

.ends rail_clamp_1x
