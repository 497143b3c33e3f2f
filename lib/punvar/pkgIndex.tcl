package ifneeded punvar 0.1 [list apply {{dir} {
    foreach file {complex.tcl rtps.tcl corners.tcl figures.tcl ngspice.tcl junctions.tcl geometry.tcl design.tcl characterise.tcl fits.tcl report.tcl floorplan.tcl capacitance.tcl predict.tcl forms.tcl size.tcl detector.tcl schematic.tcl model.tcl datasheet.tcl restore.tcl compare.tcl sections.tcl study.tcl largesignal.tcl benchmark.tcl cli.tcl} {
        source [file join $dir $file]
    }
    package provide punvar 0.1
}} $dir]
