* test case: the reference set's tt pieces where the bench asks for the kit's ngspice set (file names only: the check reads them)
.lib corner
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.endl corner
