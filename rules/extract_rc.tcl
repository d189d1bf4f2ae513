# Magic's RC extraction of one drawn cell (CELL), flat and in the schematic's port order

proc fail {message} {
    puts stderr "extract_rc: $message"
    exit 1
}

if {[catch {
    set root [pwd]
    set cell $::env(CELL)
    set gds [file join $root build tia $cell.gds]
    set schematic [file join $root build tia $cell.spice]
    set outdir [file join $root build extracted_rc]
    set workdir [file join $outdir work $cell]
    set output [file join $workdir $cell.spice]
    set raw [file join $workdir ${cell}_flat.spice]

    foreach path [list $gds $schematic] {
        if {![file readable $path]} { error "cannot read $path" }
    }

    # ports in the schematic's order
    set ports {}
    set handle [open $schematic r]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> names]} {
            set ports [regexp -all -inline {\S+} $names]
            break
        }
    }
    close $handle
    if {[llength $ports] == 0} { error "no .subckt $cell in $schematic" }

    file mkdir $workdir
    file delete -force $output $raw
    cd $workdir

    # flat copy of the layout
    drc off
    gds read $gds
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    # Any label that is already a port would take an index ahead of ours.
    set index 1
    foreach port $ports {
        if {[port $port index -quiet] eq ""} {
            if {[catch {port $port make $index}] || [port $port index -quiet] eq ""} {
                error "no label $port in $gds"
            }
        } else {
            port $port index $index
        }
        incr index
    }

    # extraction, then resistor networks on every net
    # extresist tolerance kept the same resistors from 0.01 to 100 on these cells (Magic
    # reports Told = 0 for every net), so reduce_rc.py merges them instead.
    # The supplies keep their capacitance and lose their wire resistance. They hold about
    # 70 % of the resistors, and the benches drive them from ideal sources.
    extract do local
    extract all
    extresist simplify on
    extresist ignore VDD
    extresist ignore VSS
    extresist all

    # flat netlist with every capacitor
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $raw
} problem]} {
    fail $problem
}

# the cell under its own name
if {[catch {
    set handle [open $raw r]
    set text [read $handle]
    close $handle
    set header "^\\.subckt\\s+${cell}_flat\\s+(\[^\n\]*)"
    if {![regexp -line -nocase $header $text -> written]} {
        error "no .subckt ${cell}_flat in $raw"
    }
    if {[regexp -all -inline {\S+} $written] ne $ports} {
        error "ports written as '$written', expected '$ports'"
    }
    regsub -line -nocase $header $text ".subckt $cell $ports" text
    regsub -line -nocase "^\\.ends\\s+${cell}_flat\\s*\$" $text ".ends $cell" text
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
} problem]} {
    fail $problem
}

puts "extract_rc: wrote $output"
quit -noprompt
