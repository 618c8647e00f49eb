.include supply.spice
xdut iref start row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst inj out vdd 0 readout
