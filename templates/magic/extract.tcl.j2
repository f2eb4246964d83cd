crashbackups stop
drc off
if {[catch {
    gds read {{ gds }}
    if {[cellname list exists {{ cell }}] eq 0} {
        error "{{ gds }} holds no cell {{ cell }}"
    }
    load {{ cell }}
    select top cell

    # nets and their capacitance
    extract do local
    extract all

    # wiring resistance of every net but the supplies
    extresist ignore none
{%- for net in lumped %}
    extresist ignore {{ net }}
{%- endfor %}
    extresist all

    # capacitance alone, then the resistive netlist
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice extresist off
    ext2spice -o {{ cell }}.c.spice
    ext2spice extresist on
    ext2spice -o {{ cell }}.rc.spice
} problem]} {
    puts "vitrik: extraction failed: $problem"
} else {
    puts "{{ done }}"
}
quit -noprompt
