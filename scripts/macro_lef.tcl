# Tildo LEF abstract from the macro's GDS
set gds $::env(MACRO_GDS)
set lef $::env(MACRO_LEF)

# Read the macro and turn its top-level labels into ports
gds readonly true
gds read $gds
load tildo
select top cell
port makeall

# Give each port its direction and use
foreach {name class use} {
    VIN inout power VSS inout ground VOUT output signal VREF input signal
    EN input signal CLK input signal READY output signal
} {
    if {[port $name index] < 0} {
        puts stderr "macro_lef: no port $name"
        exit 1
    }
    port $name class $class
    port $name use $use
}

# Write the abstract, with every other shape as an obstruction
lef write $lef -hide
puts "macro_lef: wrote $lef"
quit -noprompt
