# Read the level shifter top TOP against the Liberty file in LIBERTY, writing into the folder in OUT.
set liberty $::env(LIBERTY)
set out $::env(OUT)
set top $::env(TOP)

yosys read_liberty -lib $liberty
yosys read_verilog [file join [file dirname [info script]] shifters.v]
yosys hierarchy -check -top $top

# results
yosys tee -o [file join $out stat.txt] stat -liberty $liberty
yosys write_verilog -noattr [file join $out $top.v]
yosys write_json [file join $out $top.json]
