* parallel test scan of the array with the controller acting
.include supply.spice
.include ../circuits/array.spice
.include controller.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Every row has its injector, and all eight slots are read.
.param injected_rows=15
.param scan_stop=90u
.include array_scan.spice
