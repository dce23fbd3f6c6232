# cap_mim_m3_1 plate extraction

# Run from a scratch folder under build/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mim_plates.tcl
# Each square is extracted alone. In the netlist the node named m3_* is the
# bottom plate and the node named c1_* the top plate, each with its C to VSUBS.

# draw, extract and write each square
foreach {width length} {10 10 10 30 27.2 27.2 30 30} {
    set name mim_[string map {. p} $width]_[string map {. p} $length]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    cellname create $name
    load $name
    box 0 0 0 0
    getcell $cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $name.spice
    puts "mim_plates: wrote $name.spice"
}
quit -noprompt
