Small macro for the noise group tests
.include noise_netlist/gm_in.spice
.include noise_netlist/gm_out.spice
.include noise_netlist/cm_reg.spice
.include noise_netlist/touvra.spice

vip inps 0 dc 0.9 ac 1
rip inps inp 1k
xdut vdda 0 inp inn out vtune touvra

.control
noise v(out) vip dec 20 1k 1meg 1
.endc
.end
