* input noise of every channel at 1 MHz
.include supply.spice
.include array_drive.spice
.include ../circuits/array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst
+ inj0 inj1 inj2 inj3 out out1 out2 out3 vdd 0 array

* TERAHERTZ BENCH MODEL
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
let offsets = 1000*(outputs - v(xdut.vcm))
foreach channel 0 1 2 3
  let offset_mv = offsets[$channel]
  print offset_mv
  if abs(offset_mv) > 50
    echo "ERROR: out of channel $channel is $&offset_mv mV from vcm at the operating point"
  end
end

* EACH CHANNEL IN TURN
* Channel 0's output is the net out. The shares and the row gain go to one file pair per
* channel, where scripts/noise_shares.py removes that row's selected detector.
set previous = 0
set output = out
foreach channel 0 1 2 3
  if $channel > 0
    set output = out{$channel}
  end
  alter ithz$previous acmag=0
  alter ithz$channel acmag=1
  set previous = $channel
  save $output row$channel
  ac lin 1 1meg 1meg
  let row_gain = abs(v($output)/v(row$channel))
  print row_gain
  echo "$&row_gain" > noise_gain{$channel}.txt
  save all
  noise v($output) ithz$channel lin 1 1meg 1meg 1
  print all > noise_shares{$channel}.txt
end
.endc
