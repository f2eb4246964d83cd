* tone: chopped preamplifier, {{ frequency }} Hz at {{ small * 1e3 }} mVpp then {{ large * 1e3 }} mVpp, one whole period each after settling
.option trtol={{ trtol }}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias vdd ibias {{ reference_current }}
vclk clk 0 pulse(0 {vddl} {{ clock_period / 4 }} 1n 1n {{ clock_period / 2 - 1e-9 }} {{ clock_period }})
* After a long flat step, a clk edge could throw the resistor bodies of RL onto a false solution, so a
* second source puts a time point {{ (lead * 1e9) | round(1) }} ns ahead of every edge.
vahead ahead 0 pulse(0 1 {{ clock_period / 4 - lead }} 1n 1n 1n {{ clock_period / 2 }})
rahead ahead 0 1k

* clock driver
xclkgen vddl 0 clk phase1 phase2 clkgen
* the divider can rest between its two states at the operating point, so start it in one
.nodeset v(xclkgen.select1)=0 v(xclkgen.select2)={vddl}
xshift1 vdd vddl 0 phase1 phi1 phi1b levelshift
xshift2 vdd vddl 0 phase2 phi2 phi2b levelshift

* differential tone, each amplitude starting at its own period, the larger one added in phase
vcommon common 0 {{ common_mode }}
vsmall_p small_p common sin(0 {{ small / 4 }} {{ frequency }} {{ small_start }})
vlarge_p source_p small_p sin(0 {{ (large - small) / 4 }} {{ frequency }} {{ large_start }})
vsmall_n small_n common sin(0 {{ -small / 4 }} {{ frequency }} {{ small_start }})
vlarge_n source_n small_n sin(0 {{ -(large - small) / 4 }} {{ frequency }} {{ large_start }})
rsource_p source_p input_p {{ source_resistance }}
rsource_n source_n input_n {{ source_resistance }}

* modulator, preamplifier and demodulator
xchopper_in vdd 0 input_p input_n gate_p gate_n phi1 phi1b phi2 phi2b chopper_in
xpreamp vdd 0 gate_p gate_n amplified_p amplified_n ibias preamp
xchopper_out vdd 0 amplified_p amplified_n output_p output_n phi1 phi1b phi2 phi2b chopper_out
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}

.tran {{ step }} {{ stop }}

.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(source_p) v(source_n) v(output_p) v(output_n) v(amplified_p) v(amplified_n) v(xpreamp.xp) v(xpreamp.xn) v(xpreamp.cm) v(vdd)
.endc
.end
