v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{#- the right half mirrors the left #}
{%- macro xat(side, x) %}{{ side.axis2 - x if side.mirror else x }}{% endmacro %}

{%- macro wire(side, x1, y1, x2, y2) %}
N {{ xat(side, x1) }} {{ y1 }} {{ xat(side, x2) }} {{ y2 }} {}
{%- endmacro %}

{%- macro path(side, points) %}
{%- for index in range(points | length - 1) %}
{{- wire(side, points[index][0], points[index][1], points[index + 1][0], points[index + 1][1]) }}
{%- endfor %}
{%- endmacro %}

{#- rail bodies on three-pin symbols #}
{%- macro fet(side, name, x, y, flip) %}
{%- set item = device[name] %}
{%- set rail = "vss" if item.kind == "nmos" else "vdd" %}
{%- set three = item.b == rail %}
{%- set mirrored = 1 - flip if side.mirror else flip %}
C {sky130_fd_pr/{{ item.type[:4] }}{{ "3" if three else "" }}{{ item.type[4:] }}.sym} {{ xat(side, x) }} {{ y }} 0 {{ mirrored }} {name={{ name }}
W={{ item.w }}
L={{ item.l }}
{%- if three %}
body={{ rail }}
{%- endif %}
nf={{ item.nf }}
mult=1
model={{ item.type }}
spiceprefix=X
}
{%- if not three and item.b == item.s %}
{%- set lead = x + (20 if flip == 0 else -20) %}
{{- wire(side, lead, y - 30 if item.kind == "pmos" else y + 30, lead, y) }}
{%- endif %}
{%- endmacro %}

{#- xschem writes pin M first, so pin M carries p #}
{%- macro resistor(side, name, x, y, across, down) %}
{%- set item = device[name] %}
{%- set body_side = 1 - across if side.mirror else across %}
C {sky130_fd_pr/{{ item.type }}.sym} {{ xat(side, x) }} {{ y }} {{ 2 if down else 0 }} {{ 1 - body_side if down else body_side }} {name={{ name }}
L={{ item.l }}
model={{ item.type }}
spiceprefix=X
mult=1
}
{%- endmacro %}

{%- macro capacitor(side, name, x, y) %}
{%- set item = device[name] %}
C {sky130_fd_pr/{{ item.type }}.sym} {{ xat(side, x) }} {{ y }} 2 {{ 1 if side.mirror else 0 }} {name={{ name }}
model={{ item.type }}
W={{ item.w }}
L={{ item.l }}
MF=1
spiceprefix=X
}
{%- endmacro %}

{%- macro label(side, x, y, net, flip=0) %}
C {devices/lab_pin.sym} {{ xat(side, x) }} {{ y }} 0 {{ 1 - flip if side.mirror else flip }} {name=l_{{ xat(side, x) }}_{{ y }} lab={{ net }}}
{%- endmacro %}

{%- macro name_wire(side, x, y, net) %}
C {devices/lab_wire.sym} {{ xat(side, x) }} {{ y }} 0 {{ 1 if side.mirror else 0 }} {name=w_{{ xat(side, x) }}_{{ y }} lab={{ net }}}
{%- endmacro %}

{%- macro port(side, x, y, net, flip=0) %}
{%- set symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[cell.directions.get(net, "inout")] %}
C {devices/{{ symbol }}.sym} {{ xat(side, x) }} {{ y }} 0 {{ 1 - flip if side.mirror else flip }} {name=p_{{ net }} lab={{ net }} sim_pinnumber={{ cell.ports.index(net) + 1 }}}
{%- endmacro %}

{%- macro title(x, text) %}
T {{ "{" }}{{ text }}{{ "}" }} {{ x }} -110 0 0 0.5 0.5 {}
{%- endmacro %}

{#- rows 100 apart #}
{%- set stack_rows = [count.MREF, count.MLEG, count.MBREP, 4] | max %}
{%- set rl_count = [count.RLP, count.RLN] | max %}
{%- set rl_reach = [stack_rows, 8] | max %}
{%- set rl_columns = (rl_count + rl_reach - 1) // rl_reach %}
{%- set rl_rows = (rl_count + rl_columns - 1) // rl_columns %}
{%- set cf_rows = [count.MCFP, count.MCFN] | max %}
{%- set cs_units = [count.MCSP, count.MCSN] | max %}
{%- set y_vss = ([2 + stack_rows, 2 + rl_rows, 1 + cf_rows, 6] | max) * 100 + 100 %}

{#- bias columns #}
{%- set x_ref = 300 %}
{%- set x_leg = x_ref + 160 %}
{%- set x_diode_last = x_leg + 200 * (count.MDIODE - 1) %}
{%- set x_vbp = x_diode_last + 140 %}
{%- set x_src = x_diode_last + 240 %}
{%- set x_src_last = x_src + 200 * (count.MRSRC - 1) %}
{%- set bias_end = [x_src_last, x_src + 40] | max + 130 %}

{#- half columns #}
{%- set x_in = bias_end + 160 %}
{%- set x_fold = x_in + 260 %}
{%- set x_cap = x_fold + 240 %}
{%- set x_out = x_cap + 200 + 60 * ([count.CZP, count.CZN] | max - 1) %}
{%- set x_load = x_out + 200 * cs_units + 260 %}
{%- set ns = namespace(columns=[]) %}
{%- for column in range(rl_columns) %}
{%- set ns.columns = ns.columns + [x_load + column // 2 * 360 + (260 if column % 2 else 0)] %}
{%- endfor %}
{%- set last = rl_columns - 1 %}
{%- set x_cm = ns.columns[last] + (140 if last % 2 == 0 else 0) %}

{#- common-mode feedback in the centre #}
{%- set reach_left = [280 + 200 * (count.MDUMP - 1), 80 + 100 * (count.MTAIL - 1), 260] | max %}
{%- set reach_right = 550 + 200 * (count.MLOAD - 1) %}
{%- set cx = x_cm + [reach_left, reach_right] | max + 80 %}
{%- set x_sense = cx - 220 %}
{%- set x_refin = cx + 220 %}
{%- set x_divider = x_refin + 200 * count.MLOAD %}
{%- set rail_left = 80 %}
{%- set rail_right = 2 * cx - x_in + 220 %}

{%- set plain = {"mirror": false, "axis2": 0} %}
{%- set left = {"mirror": false, "axis2": 2 * cx, "half": "P"} %}
{%- set right = {"mirror": true, "axis2": 2 * cx, "half": "N"} %}

{#- one half with its load chain #}
{%- macro half(side) %}
{%- set h = side.half %}
{%- set input = device["M1" ~ h] %}
{%- set output = device["M7" ~ h].d %}
{{- title((2 * cx - x_fold if side.mirror else x_fold) - 60, "half " ~ h) }}
{{- title((2 * cx - ns.columns[0] if side.mirror else ns.columns[0]) - 60, "load " ~ h) }}

{#- input, shunt and sink #}
{{- port(side, x_in - 60, 200, input.g) }}
{{- wire(side, x_in - 60, 200, x_in - 20, 200) }}
{{- fet(side, "M5" ~ h, x_in + 40, 100, 1) }}
{{- wire(side, x_in + 20, 70, x_in + 20, 0) }}
{{- path(side, [(x_in + 20, 130), (x_in + 20, 150), (x_in + 20, 170)]) }}
{{- wire(side, x_in + 20, 150, x_in - 20, 150) }}
{{- label(side, x_in - 20, 150, input.s) }}
{{- fet(side, "M1" ~ h, x_in, 200, 0) }}
{{- path(side, [(x_in + 20, 230), (x_in + 20, 250), (x_in + 20, 270)]) }}
{{- fet(side, "MB" ~ h, x_in, 300, 0) }}
{{- label(side, x_in - 20, 300, device["MB" ~ h].g) }}
{{- wire(side, x_in + 20, 330, x_in + 20, y_vss) }}
{{- wire(side, x_in + 20, 250, x_fold + 20, 250) }}
{{- name_wire(side, x_in + 140, 250, input.d) }}

{#- folded cascode and the z node #}
{{- path(side, [(x_in + 60, 100), (x_in + 80, 100), (x_in + 80, 150), (x_fold + 20, 150)]) }}
{{- fet(side, "MP" ~ h, x_fold, 100, 0) }}
{{- label(side, x_fold - 20, 100, device["MP" ~ h].g) }}
{{- wire(side, x_fold + 20, 70, x_fold + 20, 0) }}
{{- path(side, [(x_fold + 20, 130), (x_fold + 20, 150), (x_fold + 20, 170)]) }}
{{- fet(side, "MK" ~ h, x_fold, 200, 0) }}
{{- label(side, x_fold - 20, 200, device["MK" ~ h].g) }}
{{- wire(side, x_fold + 20, 230, x_fold + 20, 250) }}
{%- for unit in range(1, count["CZ" ~ h] + 1) %}
{%- set x_unit = x_cap + 60 * (unit - 1) %}
{{- capacitor(side, "CZ" ~ h ~ unit, x_unit, 100) }}
{{- wire(side, x_unit, 70, x_unit, 0) }}
{{- wire(side, x_unit, 130, x_unit, 150) }}
{%- endfor %}
{{- path(side, [(x_fold + 20, 150), (x_cap, 150), (x_out - 40, 150), (x_out - 40, 100), (x_out - 20, 100)]) }}
{{- name_wire(side, x_fold + 140, 150, device["MK" ~ h].d) }}

{#- output device and its sinks #}
{{- fet(side, "M7" ~ h, x_out, 100, 0) }}
{{- wire(side, x_out + 20, 70, x_out + 20, 0) }}
{{- path(side, [(x_out + 20, 130), (x_out + 20, 150), (x_out + 20, 170)]) }}
{%- set sinks = count["MCF" ~ h] %}
{%- for index in range(1, sinks + 1) %}
{%- set y = 100 + 100 * index %}
{{- fet(side, "MCF" ~ h ~ index, x_out, y, 0) }}
{{- wire(side, x_out - 20, y, x_out - 60, y) }}
{%- if index < sinks %}
{{- wire(side, x_out + 20, y + 30, x_out + 20, y + 70) }}
{{- wire(side, x_out - 60, y, x_out - 60, y + 100) }}
{%- else %}
{{- wire(side, x_out + 20, y + 30, x_out + 20, y_vss) }}
{%- endif %}
{%- endfor %}
{{- label(side, x_out - 60, 200, device["MCF" ~ h ~ 1].g) }}
{%- set steer = count["MCS" ~ h] %}
{%- for index in range(1, steer + 1) %}
{%- set x = x_out + 200 * index %}
{{- fet(side, "MCS" ~ h ~ index, x, 200, 0) }}
{{- wire(side, x + 20, 170, x + 20, 150) }}
{{- path(side, [(x - 20, 200), (x - 40, 200), (x - 40, 260)]) }}
{{- wire(side, x + 20, 230, x + 20, y_vss) }}
{%- endfor %}
{%- if steer > 1 %}
{{- wire(side, x_out + 160, 260, x_out + 200 * steer - 40, 260) }}
{%- endif %}
{{- label(side, x_out + 160, 260, device["MCS" ~ h ~ 1].g) }}
{{- wire(side, x_out + 20, 150, x_load, 150) }}
{{- wire(side, x_load, 150, x_load, 110) }}
{{- port(side, x_load, 110, output) }}
{{- wire(side, x_load, 150, x_load, 270) }}

{#- load chain, folded #}
{%- set chain = count["RL" ~ h] %}
{%- for index in range(chain) %}
{%- set column = index // rl_rows %}
{%- set step = index % rl_rows %}
{%- set down = column % 2 == 0 %}
{%- set x = ns.columns[column] %}
{%- set y = 300 + 100 * (step if down else rl_rows - 1 - step) %}
{%- set end = y + 30 if down else y - 30 %}
{{- resistor(side, "RL" ~ h ~ (index + 1), x, y, column % 2, down) }}
{%- if step == 0 or index == 0 %}
{%- set top = 300 if down else y - 100 * ([rl_rows, chain - index] | min - 1) %}
{%- set body = x - 20 if column % 2 == 0 else x + 20 %}
{{- wire(side, body, top, body, y_vss) }}
{%- endif %}
{%- if index == chain - 1 %}
{%- if down %}
{{- path(side, [(x, end), (x, end + 20), (x_cm, end + 20), (x_cm, 200)]) }}
{%- else %}
{{- wire(side, x, end, x, 200) }}
{%- endif %}
{%- elif (index + 1) // rl_rows == column %}
{{- wire(side, x, end, x, end + 40 if down else end - 40) }}
{%- else %}
{%- set turn = end + 20 if down else end - 20 %}
{{- path(side, [(x, end), (x, turn), (ns.columns[column + 1], turn), (ns.columns[column + 1], end)]) }}
{%- endif %}
{%- endfor %}
{%- set midpoint = device["RL" ~ h ~ chain].m %}
{%- if side.mirror %}
{{- label(side, x_cm, 200, midpoint, 1) }}
{%- else %}
{{- wire(side, x_cm, 200, x_sense - 20, 200) }}
{{- name_wire(side, x_cm + 100, 200, midpoint) }}
{%- endif %}
{%- endmacro %}
T {generated by vitrik.netlist from templates/xschem/preamp.sch.j2} {{ rail_left }} -220 0 0 0.6 0.6 {}

{#- rails #}
{{- wire(plain, rail_left, 0, rail_right, 0) }}
{{- wire(plain, rail_left, y_vss, rail_right, y_vss) }}
{{- port(plain, rail_left, 0, "vdd", 1) }}
{{- port(plain, rail_left, y_vss, "vss", 1) }}

{#- reference stack and leg #}
{{- title(x_ref - 120, "bias") }}
{%- set reference = count.MREF %}
{%- set leg = count.MLEG %}
{%- set bias = device.MREF1.g %}
{{- port(plain, x_ref - 60, 250, bias) }}
{{- path(plain, [(x_ref - 60, 250), (x_ref - 20, 250), (x_ref + 80, 250)]) }}
{{- wire(plain, x_ref - 20, 250, x_ref - 20, 270) }}
{{- wire(plain, x_ref + 80, 250, x_ref + 80, 200 + 100 * [reference, leg] | max) }}
{%- for index in range(1, reference + 1) %}
{%- set y = 200 + 100 * index %}
{{- fet(plain, "MREF" ~ index, x_ref, y, 1) }}
{{- wire(plain, x_ref + 20, y, x_ref + 80, y) }}
{{- wire(plain, x_ref - 20, y + 30, x_ref - 20, y + 70 if index < reference else y_vss) }}
{%- endfor %}
{%- for index in range(1, leg + 1) %}
{%- set y = 200 + 100 * index %}
{{- fet(plain, "MLEG" ~ index, x_leg, y, 0) }}
{{- wire(plain, x_leg - 20, y, x_ref + 80, y) }}
{{- wire(plain, x_leg + 20, y + 30, x_leg + 20, y + 70 if index < leg else y_vss) }}
{%- endfor %}
{{- wire(plain, x_leg + 20, 270, x_leg + 20, 150) }}
{%- for index in range(1, count.MDIODE + 1) %}
{%- set x = x_leg + 200 * (index - 1) %}
{{- fet(plain, "MDIODE" ~ index, x, 100, 0) }}
{{- wire(plain, x + 20, 70, x + 20, 0) }}
{{- wire(plain, x + 20, 130, x + 20, 150) }}
{{- path(plain, [(x - 20, 100), (x - 40, 100), (x - 40, 150)]) }}
{%- endfor %}
{{- path(plain, [(x_leg - 40, 150), (x_vbp, 150), (x_vbp, 40), (x_src_last - 40, 40)]) }}
{{- name_wire(plain, x_diode_last + 80, 150, device.MDIODE1.d) }}

{#- cascode replica #}
{%- for index in range(1, count.MRSRC + 1) %}
{%- set x = x_src + 200 * (index - 1) %}
{{- fet(plain, "MRSRC" ~ index, x, 100, 0) }}
{{- wire(plain, x + 20, 70, x + 20, 0) }}
{{- wire(plain, x + 20, 130, x + 20, 150) }}
{{- path(plain, [(x - 20, 100), (x - 40, 100), (x - 40, 40)]) }}
{%- endfor %}
{{- wire(plain, x_src + 20, 150, [x_src_last + 20, x_src + 80] | max, 150) }}
{{- name_wire(plain, x_src + 50, 150, device.MKREP.d) }}
{{- fet(plain, "MKREP", x_src + 40, 200, 1) }}
{{- wire(plain, x_src + 20, 170, x_src + 20, 150) }}
{{- path(plain, [(x_src + 60, 200), (x_src + 80, 200), (x_src + 80, 150)]) }}
{{- wire(plain, x_src + 20, 230, x_src + 20, 270) }}
{{- name_wire(plain, x_src + 20, 250, device.MKREP.s) }}
{%- set replica = count.MBREP %}
{%- for index in range(1, replica + 1) %}
{%- set y = 200 + 100 * index %}
{{- fet(plain, "MBREP" ~ index, x_src, y, 0) }}
{{- wire(plain, x_src - 20, y, x_src - 60, y) }}
{{- wire(plain, x_src + 20, y + 30, x_src + 20, y + 70 if index < replica else y_vss) }}
{%- endfor %}
{%- if replica > 1 %}
{{- wire(plain, x_src - 60, 300, x_src - 60, 200 + 100 * replica) }}
{%- endif %}
{{- label(plain, x_src - 60, 300, device.MBREP1.g) }}

{#- the two halves #}
{{- half(left) }}
{{- half(right) }}

{#- common-mode feedback #}
{{- title(cx - 300, "common-mode feedback") }}
{%- set tail_units = count.MTAIL %}
{%- set x_tail = cx - 20 - 100 * (tail_units - 1) %}
{%- for index in range(1, tail_units + 1) %}
{%- set x = x_tail + 200 * (index - 1) %}
{{- fet(plain, "MTAIL" ~ index, x, 100, 0) }}
{{- wire(plain, x + 20, 70, x + 20, 0) }}
{{- wire(plain, x + 20, 130, x + 20, 150) }}
{{- path(plain, [(x - 20, 100), (x - 40, 100), (x - 40, 40)]) }}
{%- endfor %}
{%- if tail_units > 1 %}
{{- wire(plain, x_tail - 40, 40, x_tail + 200 * (tail_units - 1) - 40, 40) }}
{%- endif %}
{{- label(plain, x_tail - 40, 40, device.MTAIL1.g) }}
{{- wire(plain, [x_tail + 20, x_sense + 20] | min, 150, [x_tail + 200 * (tail_units - 1) + 20, x_refin - 20] | max, 150) }}
{{- name_wire(plain, cx, 150, device.MTAIL1.d) }}
{{- fet(plain, "MSENSE", x_sense, 200, 0) }}
{{- wire(plain, x_sense + 20, 170, x_sense + 20, 150) }}
{{- wire(plain, x_sense + 20, 230, x_sense + 20, 250) }}
{{- fet(plain, "MREFIN", x_refin, 200, 1) }}
{{- wire(plain, x_refin - 20, 170, x_refin - 20, 150) }}
{{- wire(plain, x_refin - 20, 230, x_refin - 20, 250) }}
{%- set dump_units = count.MDUMP %}
{%- set load_units = count.MLOAD %}
{%- for index in range(1, dump_units + 1) %}
{%- set x = x_sense - 200 * (index - 1) %}
{{- fet(plain, "MDUMP" ~ index, x, 300, 0) }}
{{- wire(plain, x + 20, 270, x + 20, 250) }}
{{- path(plain, [(x - 20, 300), (x - 40, 300), (x - 40, 250)]) }}
{{- wire(plain, x + 20, 330, x + 20, 380) }}
{%- endfor %}
{{- wire(plain, x_sense - 200 * (dump_units - 1) - 40, 250, x_sense + 20, 250) }}
{{- name_wire(plain, x_sense - 10, 250, device.MSENSE.d) }}
{%- for index in range(1, load_units + 1) %}
{%- set x = x_refin + 200 * (index - 1) %}
{{- fet(plain, "MLOAD" ~ index, x, 300, 1) }}
{{- wire(plain, x - 20, 270, x - 20, 250) }}
{{- path(plain, [(x + 20, 300), (x + 40, 300), (x + 40, 250)]) }}
{{- wire(plain, x - 20, 330, x - 20, 380) }}
{%- endfor %}
{%- set x_feedback = x_refin + 200 * (load_units - 1) + 40 %}
{{- wire(plain, x_refin - 20, 250, x_feedback, 250) }}
{{- label(plain, x_feedback, 250, device.MREFIN.d, 1) }}
{%- set sink_left = [x_sense - 200 * (dump_units - 1) + 20, cx - 200] | min %}
{%- set sink_right = [x_refin + 200 * (load_units - 1) - 20, cx + 200] | max %}
{{- wire(plain, sink_left, 380, sink_right, 380) }}
{{- wire(plain, sink_left, 380, sink_left, y_vss) }}
{{- wire(plain, sink_right, 380, sink_right, y_vss) }}

{#- reference divider #}
{%- set taps = count.MDIV %}
{%- set ns.tap = 1 %}
{%- for index in range(1, taps + 1) %}
{%- if device["MDIV" ~ index].d == device.MREFIN.g %}{% set ns.tap = index %}{% endif %}
{%- endfor %}
{%- set first = [2 - ns.tap, 0] | max %}
{%- for index in range(1, taps + 1) %}
{%- set y = 100 * (index + first) %}
{%- set item = device["MDIV" ~ index] %}
{{- fet(plain, "MDIV" ~ index, x_divider, y, 0) }}
{%- if index == 1 %}
{{- wire(plain, x_divider + 20, y - 30, x_divider + 20, 0) }}
{%- endif %}
{{- path(plain, [(x_divider - 20, y), (x_divider - 40, y), (x_divider - 40, y + 50), (x_divider + 20, y + 50)]) }}
{{- wire(plain, x_divider + 20, y + 30, x_divider + 20, y + 50) }}
{{- wire(plain, x_divider + 20, y + 50, x_divider + 20, y + 70 if index < taps else y_vss) }}
{%- if index < taps %}
{{- name_wire(plain, x_divider - 10, y + 50, item.d) }}
{%- endif %}
{%- endfor %}
{%- set y_tap = 100 * (ns.tap + first) %}
{%- if y_tap == 200 %}
{{- wire(plain, x_refin + 20, 200, x_divider - 40, 200) }}
{%- else %}
{{- path(plain, [(x_refin + 20, 200), (x_divider - 80, 200), (x_divider - 80, y_tap), (x_divider - 40, y_tap)]) }}
{%- endif %}

{#- degeneration #}
{%- set rs_units = count.RS %}
{%- set x_rs = cx - 130 * (rs_units - 1) %}
{%- set x_tap = x_rs + 130 if rs_units > 1 else x_rs + 60 %}
{%- for index in range(1, rs_units + 1) %}
{%- set x = x_rs + 260 * (index - 1) %}
{%- set across = 0 if x <= cx else 1 %}
{{- resistor(plain, "RS" ~ index, x, 500, across, true) }}
{{- wire(plain, x, 470, x, 450) }}
{{- wire(plain, x, 530, x, 550) }}
{{- wire(plain, x - 20 if across == 0 else x + 20, 500, x - 20 if across == 0 else x + 20, y_vss) }}
{%- endfor %}
{{- wire(plain, x_rs, 450, [x_rs + 260 * (rs_units - 1), x_tap] | max, 450) }}
{{- wire(plain, x_rs, 550, [x_rs + 260 * (rs_units - 1), x_tap] | max, 550) }}
{{- wire(plain, x_tap, 450, x_tap, 410) }}
{{- wire(plain, x_tap, 550, x_tap, 590) }}
{{- label(plain, x_tap, 410, device.RS1.p) }}
{{- label(plain, x_tap, 590, device.RS1.m, 1) }}
