# hs_block onto the HASP cells: yosys -c synth.tcl, with the paths in the environment
yosys -import

set liberty $::env(LIBERTY)
set mapping $::env(MAPPING)

read_liberty -lib $liberty
read_verilog -sv $::env(RTL)
hierarchy -check -top $::env(TOP)
synth -flatten -top $::env(TOP)

switch -- $mapping {
    abc {
        abc -liberty $liberty
    }
    techmap {
        techmap -map [file join [file dirname [info script]] inverter_map.v]
    }
    default {
        error "MAPPING must be abc or techmap, not '$mapping'"
    }
}
opt_clean -purge

# Every cell left must come from the Liberty
if {[tee -q -s result.string select -list t:\$*] ne ""} {
    set types [lsort -unique [regexp -all -inline {\$_[A-Z0-9_]+_} [tee -q -s result.string stat]]]
    error "synthesis left internal cells unmapped: [join $types {, }]"
}
check -assert
tee -o $::env(REPORT) stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
