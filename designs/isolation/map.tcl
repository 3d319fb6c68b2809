# Map the isolation design onto the Liberty file in LIBERTY, writing into the folder in OUT.
set liberty $::env(LIBERTY)
set out $::env(OUT)
set design [file join [file dirname [info script]] isolation.v]

# ABC reads the Liberty file itself. A failed conversion into the SCL cache that all Yosys runs
# share prints a warning, and the cache outlives the run.
yosys libcache -scl -disable

# elaborate
# We read with read_slang, because read_verilog in this Yosys warns on every inferred latch.
# slang leaves the closed latch's data undefined, which opt -mux_undef removes.
yosys read_slang --std 1364-2005 $design
yosys hierarchy -check -top isolation
yosys proc
yosys opt -mux_undef
yosys techmap
yosys opt

# map
# This Yosys maps latches with dfflibmap ($_DLATCH_P_ onto inputisolatch_1), so the latch is inferred.
yosys dfflibmap -liberty $liberty
# The library holds no inverter. The default script's &nf crashes on it, and plain map can
# return a netlist in which buffers stand in for the missing inverters. Area-only mapping with
# switching minimised (map -a -p) gives the inverter-free cover for this design, and the
# equivalence proof below fails any netlist that is still wrong.
yosys abc -liberty $liberty -script "+strash;map,-a,-p"
yosys opt_clean

# results
yosys tee -o [file join $out stat.txt] stat -liberty $liberty
yosys write_verilog -noattr [file join $out isolation.v]
yosys write_json [file join $out isolation.json]

# equivalence with the RTL
# read_liberty without -lib gives every cell its Liberty function, which flatten puts in place.
yosys rename isolation gate
yosys read_liberty $liberty
yosys flatten
yosys read_slang --std 1364-2005 $design
yosys proc
yosys opt_clean
yosys rename isolation gold
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
# equiv_simple has no SAT model for a latch, so async2sync turns both latches into clocked logic.
yosys async2sync
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
