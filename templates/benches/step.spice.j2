* step: unchopped preamplifier, a differential step of {{ voltage * 1e3 }} mV, an input common-mode step of {{ voltage * 1e3 }} mV and {{ current * 1e9 }} nA into both outputs

vdd vdd 0 {vdd}
ibias vdd ibias {{ reference_current }}

* input steps through the source resistors
vcommon common 0 {{ common_mode }}
vcommon_step stepped common pwl(0 0 {{ times.common }} 0 {{ times.common + rise }} {{ voltage }})
vdifference_p source_p stepped pwl(0 0 {{ times.differential }} 0 {{ times.differential + rise }} {{ voltage / 2 }})
vdifference_n source_n stepped pwl(0 0 {{ times.differential }} 0 {{ times.differential + rise }} {{ -voltage / 2 }})
rsource_p source_p input_p {{ source_resistance }}
rsource_n source_n input_n {{ source_resistance }}

xpreamp vdd 0 input_p input_n output_p output_n ibias preamp

* loads and the output common-mode step
cload_p output_p 0 {{ load_capacitance }}
cload_n output_n 0 {{ load_capacitance }}
iload_p 0 output_p pwl(0 0 {{ times.output }} 0 {{ times.output + rise }} {{ current }})
iload_n 0 output_n pwl(0 0 {{ times.output }} 0 {{ times.output + rise }} {{ current }})

* the resistive extraction's first operating-point guess overflows in a body of RL without this
.nodeset v(output_p)={{ common_mode }} v(output_n)={{ common_mode }} v(xpreamp.cm)={{ common_mode }}

.tran {{ step }} {{ stop }}

.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(xpreamp.xp) v(xpreamp.xn) v(xpreamp.cm) v(output_p) v(output_n) v(source_p) v(source_n)
.endc
.end
