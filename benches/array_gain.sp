* row to output gain of every channel at 1 MHz, and crosstalk from row 0
.include supply.spice
.include array_drive.spice
.include ../circuits/array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst
+ inj0 inj1 inj2 inj3 out out1 out2 out3 vdd 0 array

* TERAHERTZ BENCH MODEL
* One source a row. The AC magnitudes are switched below, one row at a time.
ithz0 row0 0 dc 0 ac 1
ithz1 row1 0 dc 0 ac 0
ithz2 row2 0 dc 0 ac 0
ithz3 row3 0 dc 0 ac 0

* IMAGING MODE
vrst rst_in 0 0
vinj0 inj0_in 0 0
vinj1 inj1_in 0 0
vinj2 inj2_in 0 0
vinj3 inj3_in 0 0

.control
save out out1 out2 out3 row0 row1 row2 row3 xdut.vcm
op
let outputs = vector(4)
let outputs[0] = v(out)
let outputs[1] = v(out1)
let outputs[2] = v(out2)
let outputs[3] = v(out3)
let rows = vector(4)
let rows[0] = v(row0)
let rows[1] = v(row1)
let rows[2] = v(row2)
let rows[3] = v(row3)
let offsets = 1000*(outputs - v(xdut.vcm))
foreach channel 0 1 2 3
  let offset_mv = offsets[$channel]
  print offset_mv
  if abs(offset_mv) > 50
    echo "ERROR: out of channel $channel is $&offset_mv mV from vcm at the operating point"
  end
  let row_v = rows[$channel]
  print row_v
end

* R_J AND GAIN
* R_j from the row impedance at 10 kHz, below the RF shorts' corner, and the gain at 1 MHz.
* Each row's own source alone, so that what leaks from the other rows stays out of its gain.
set previous = 0
foreach channel 0 1 2 3
  alter ithz$previous acmag=0
  alter ithz$channel acmag=1
  set previous = $channel
  ac lin 3 10k 1meg
  let rj_kohm = abs(row{$channel}[0])/1000
  print rj_kohm
  if $channel = 0
    let gain_db = db(abs(out[2]/row0[2]))
    print gain_db

    * CROSSTALK
    * Row 0 driven alone, each other output against out.
    let crosstalk_db = db(abs(out1[2]/out[2]))
    print crosstalk_db
    let crosstalk_db = db(abs(out2[2]/out[2]))
    print crosstalk_db
    let crosstalk_db = db(abs(out3[2]/out[2]))
    print crosstalk_db
  else
    let gain_db = db(abs(out{$channel}[2]/row{$channel}[2]))
    print gain_db
  end
end
.endc
