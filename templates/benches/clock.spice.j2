* {{ name }}: non-overlap of the chopper phases at the switch gates of the block, clk duty cycle {{ duty }}
* the operating point starts from the block's own at tt, and node damping holds its Newton steps under 10 V,
* since a resistor body of RL thrown far out of range is an error that voids the run
.option trtol={{ trtol }} nodedamping

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias vdd ibias {{ reference_current }}
vclk clk 0 pulse(0 {vddl} {{ clock_period / 4 }} 1n 1n {{ clock_period * duty - 1e-9 }} {{ clock_period }})
* one time point ahead of every clk edge, since a long step into an edge could throw the
* resistor bodies of RL onto a false solution
{{ ahead }}

* the block's operating point at tt with clk low, the divider in one of its two states
{{ start }}

* inputs at the common mode through the source resistors
vcommon common 0 {{ common_mode }}
rsource_p common input_p {{ source_resistance }}
rsource_n common input_n {{ source_resistance }}
xdut vdd vddl 0 input_p input_n output_p output_n clk ibias chopamp
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}

.tran {{ step }} {{ stop }}
{% for signal in ["phi1", "phi1b", "phi2", "phi2b"] %}{% for sense in ["rise", "fall"] %}{% for index in range(1, edges + 1) %}
.meas tran {{ signal }}_{{ sense }}{{ index }} when v(xdut.{{ signal }})={vdd/2} {{ sense }}={{ index }}
{%- endfor %}{% endfor %}{% endfor %}

.control
* only the vectors read, since the whole flat block would hold some 3,500 of them a time point
save v(xdut.phi1) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi2b) v(output_p) v(output_n) v(xdut.amplified_p) v(xdut.amplified_n) v(xdut.xpreamp.xp) v(xdut.xpreamp.xn) v(xdut.xpreamp.cm) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata clock_gates.txt v(xdut.phi1) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi2b) v(output_p) v(output_n) v(xdut.amplified_p) v(xdut.amplified_n) v(xdut.xpreamp.xp) v(xdut.xpreamp.xn) v(xdut.xpreamp.cm) v(vdd)
.endc
.end
