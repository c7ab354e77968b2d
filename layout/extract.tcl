# make extract runs this from the project root
crashbackups stop
drc off
file delete -force build/layout/ota.spice build/layout/ota.ext
set failed [catch {
    if {[tech name] ne "sky130A"} { error "the sky130A technology is not loaded; is PDK_ROOT set?" }
    gds read build/layout/ota.gds
    if {[cellname list exists ota] eq 0} { error "build/layout/ota.gds holds no cell ota" }
    load ota
    select top cell
    expand

    # capacitance only, written beside the gds
    cd build/layout
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no adjust
    extract all

    ext2spice lvs
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o ota.spice
} problem]
if {$failed} {
    puts stderr "extract: $problem"
    exit 1
}
puts "extract: wrote build/layout/ota.spice"
quit -noprompt
