* {{ name }}: chopped block without noise, inputs at the common mode, clk duty cycle {{ duty }}{% if steps %}, a {{ '%g' % (steps.size * 1e3) }} mV step of vdd at {{ '%g' % (steps.supply * 1e6) }} us and of the input common mode at {{ '%g' % (steps.common * 1e6) }} us{% endif %}
* the operating point starts from the block's own at tt, and node damping holds its Newton steps under 10 V,
* since a resistor body of RL thrown far out of range is an error that voids the run
.option trtol={{ trtol }} nodedamping{% if reltol %} reltol={{ reltol }}{% endif %}

{% if steps -%}
* each step rises over {{ '%g' % (steps.rise * 1e9) }} ns
vdd vdd 0 pwl(0 {vdd} {{ steps.supply }} {vdd} {{ steps.supply + steps.rise }} {vdd+{{ steps.size }}})
{%- else -%}
vdd vdd 0 {vdd}
{%- endif %}
vddl vddl 0 {vddl}
ibias vdd ibias {{ reference_current }}
vclk clk 0 pulse(0 {vddl} {{ clock_period / 4 }} 1n 1n {{ clock_period * duty - 1e-9 }} {{ clock_period }})
* one time point ahead of every clk edge, since a long step into an edge could throw the
* resistor bodies of RL onto a false solution
{{ ahead }}

* the block's operating point at tt with clk low; under mismatch gmin stepping can still leave the divider
* between its states or in the other one, and the clock settles it long before the first read
{{ start }}

* inputs at the common mode through the source resistors
{% if steps -%}
vcommon common 0 pwl(0 {{ common_mode }} {{ steps.common }} {{ common_mode }} {{ steps.common + steps.rise }} {{ common_mode + steps.size }})
{%- else -%}
vcommon common 0 {{ common_mode }}
{%- endif %}
rsource_p common input_p {{ source_resistance }}
rsource_n common input_n {{ source_resistance }}
xdut vdd vddl 0 input_p input_n output_p output_n clk ibias chopamp
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}

.tran {{ step }} {{ stop }}

.control
* only the vectors read, since the whole flat block would hold some 3,500 of them a time point
save v(clk) v(common) v(output_p) v(output_n) v(xdut.amplified_p) v(xdut.amplified_n) v(xdut.xpreamp.xp) v(xdut.xpreamp.xn) v(xdut.xpreamp.cm) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata {{ name }}.txt v(clk) v(common) v(output_p) v(output_n) v(xdut.amplified_p) v(xdut.amplified_n) v(xdut.xpreamp.xp) v(xdut.xpreamp.xn) v(xdut.xpreamp.cm) v(vdd)
.endc
.end
