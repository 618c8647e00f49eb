* isolation test: the array scan with row 0's injector alone
.include supply.spice
.include ../circuits/array.spice
.include controller.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Rows 1 to 3 read what leaks across from row 0, a few uV, so the tolerances are the
* mismatch deck's. The first two slots are enough.
.param injected_rows=1
.param scan_stop=48u
.options reltol=1e-6 vntol=1e-9
.include array_scan.spice
