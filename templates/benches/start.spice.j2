* start: operating point of the extracted block as every chopped bench starts, clk low, inputs at the common mode
{{ header }}
.option {{ options }}
.param vdd={{ vdd }}
.param vddl={{ vddl }}
.include {{ netlist }}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias vdd ibias {{ reference_current }}
vclk clk 0 0

* the divider can rest between its two states, so start it in one, and the resistor bodies of RL can
* throw the first guess out of range without the outputs and the taps held
.nodeset v(xdut.xclkgen_select1)=0 v(xdut.xclkgen_select2)={vddl}
.nodeset v(output_p)={{ common_mode }} v(output_n)={{ common_mode }} v(xdut.amplified_p)={{ common_mode }}
.nodeset v(xdut.amplified_n)={{ common_mode }} v(xdut.xpreamp_cm)={{ common_mode }}
{{ taps }}

vcommon common 0 {{ common_mode }}
rsource_p common input_p {{ source_resistance }}
rsource_n common input_n {{ source_resistance }}
xdut vdd vddl 0 input_p input_n output_p output_n clk ibias chopamp
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}

.control
op
set filetype=ascii
write start.raw all
quit
.endc
.end
