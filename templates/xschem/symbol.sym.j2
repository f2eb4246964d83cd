v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
{%- set w = shape.half_width %}
{%- set h = shape.half_height %}
L 4 {{ -w }} {{ -h }} {{ w }} {{ -h }} {}
L 4 {{ w }} {{ -h }} {{ w }} {{ h }} {}
L 4 {{ w }} {{ h }} {{ -w }} {{ h }} {}
L 4 {{ -w }} {{ h }} {{ -w }} {{ -h }} {}
T {@symname} {{ -w + 10 }} {{ -h - 30 }} 0 0 0.3 0.3 {}
T {@name} {{ w - 10 }} {{ h + 10 }} 0 1 0.2 0.2 {}
{%- for port in cell.ports %}
{%- set x, y, side = shape.pins[port] %}
{%- if side == "left" %}
L 4 {{ x }} {{ y }} {{ -w }} {{ y }} {}
T { {{- port -}} } {{ -w + 5 }} {{ y - 6 }} 0 0 0.2 0.2 {}
{%- elif side == "right" %}
L 4 {{ w }} {{ y }} {{ x }} {{ y }} {}
T { {{- port -}} } {{ w - 5 }} {{ y - 6 }} 0 1 0.2 0.2 {}
{%- elif side == "top" %}
L 4 {{ x }} {{ y }} {{ x }} {{ -h }} {}
T { {{- port -}} } {{ x + 5 }} {{ -h + 5 }} 0 0 0.2 0.2 {}
{%- else %}
L 4 {{ x }} {{ h }} {{ x }} {{ y }} {}
T { {{- port -}} } {{ x + 5 }} {{ h - 17 }} 0 0 0.2 0.2 {}
{%- endif %}
B 5 {{ x - 2.5 }} {{ y - 2.5 }} {{ x + 2.5 }} {{ y + 2.5 }} {name={{ port }} dir={{ cell.directions.get(port, "inout") }}}
{%- endfor %}
