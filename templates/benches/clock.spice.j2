* {{ name }}: non-overlap of the chopper phases at the switch gates, clk duty cycle {{ duty }}
* trtol=1 because, with the default, large steps across a clock edge can leave the divider in the wrong state
.option trtol=1

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vclk clk 0 pulse(0 {vddl} {{ clock_period / 4 }} 1n 1n {{ clock_period * duty - 1e-9 }} {{ clock_period }})

xclkgen vddl 0 clk phase1 phase2 clkgen
* the divider can rest between its two states at the operating point, so start it in one
.nodeset v(xclkgen.select1)=0 v(xclkgen.select2)={vddl}
xshift1 vdd vddl 0 phase1 phi1 phi1b levelshift
xshift2 vdd vddl 0 phase2 phi2 phi2b levelshift

* switch loads, inputs through the source resistors
vcommon common 0 {{ common_mode }}
rsource_p common input_p {{ source_resistance }}
rsource_n common input_n {{ source_resistance }}
xchopper_in vdd 0 input_p input_n gate_p gate_n phi1 phi1b phi2 phi2b chopper_in
xchopper_out vdd 0 common common output_p output_n phi1 phi1b phi2 phi2b chopper_out
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}

.tran {{ step }} {{ stop }}
{% for signal in ["phi1", "phi1b", "phi2", "phi2b"] %}{% for sense in ["rise", "fall"] %}{% for index in range(1, edges + 1) %}
.meas tran {{ signal }}_{{ sense }}{{ index }} when v({{ signal }})={vdd/2} {{ sense }}={{ index }}
{%- endfor %}{% endfor %}{% endfor %}

.control
run
set wr_singlescale
set wr_vecnames
wrdata clock_gates.txt v(phi1) v(phi1b) v(phi2) v(phi2b)
.endc
.end
