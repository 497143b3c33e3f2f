package ifneeded punvar 0.1 [list apply {{dir} {
    foreach file {complex.tcl rtps.tcl geometry.tcl design.tcl cli.tcl figures.tcl schematic.tcl junctions.tcl corners.tcl ngspice.tcl characterise.tcl fits.tcl report.tcl restore.tcl floorplan.tcl capacitance.tcl predict.tcl compare.tcl size.tcl forms.tcl benchmark.tcl sections.tcl study.tcl} {
        source [file join $dir $file]
    }
    package provide punvar 0.1
}} $dir]
