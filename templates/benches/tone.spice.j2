* tone: chopped block, {{ frequency }} Hz at {{ small * 1e3 }} mVpp then {{ large * 1e3 }} mVpp, one whole period each after settling
* the operating point starts from the block's own at tt, and node damping holds its Newton steps under 10 V,
* since a resistor body of RL thrown far out of range is an error that voids the run
.option trtol={{ trtol }} nodedamping

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias vdd ibias {{ reference_current }}
vclk clk 0 pulse(0 {vddl} {{ clock_period / 4 }} 1n 1n {{ clock_period / 2 - 1e-9 }} {{ clock_period }})
* one time point ahead of every clk edge, since a long step into an edge could throw the
* resistor bodies of RL onto a false solution
{{ ahead }}
* the block's operating point at tt with clk low, the divider in one of its two states
{{ start }}

* differential tone, each amplitude starting at its own period, the larger one added in phase
vcommon common 0 {{ common_mode }}
vsmall_p small_p common sin(0 {{ small / 4 }} {{ frequency }} {{ small_start }})
vlarge_p source_p small_p sin(0 {{ (large - small) / 4 }} {{ frequency }} {{ large_start }})
vsmall_n small_n common sin(0 {{ -small / 4 }} {{ frequency }} {{ small_start }})
vlarge_n source_n small_n sin(0 {{ -(large - small) / 4 }} {{ frequency }} {{ large_start }})
rsource_p source_p input_p {{ source_resistance }}
rsource_n source_n input_n {{ source_resistance }}

xdut vdd vddl 0 input_p input_n output_p output_n clk ibias chopamp
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}

.tran {{ step }} {{ stop }}

.control
* only the vectors read, since the whole flat block would hold some 3,500 of them a time point
save v(source_p) v(source_n) v(output_p) v(output_n) v(xdut.amplified_p) v(xdut.amplified_n) v(xdut.xpreamp.xp) v(xdut.xpreamp.xn) v(xdut.xpreamp.cm) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(source_p) v(source_n) v(output_p) v(output_n) v(xdut.amplified_p) v(xdut.amplified_n) v(xdut.xpreamp.xp) v(xdut.xpreamp.xn) v(xdut.xpreamp.cm) v(vdd)
.endc
.end
