* noise case: four rows of two pixels behind one array subcircuit
.subckt pixel row sel vss
xdet row row foot vss sg13_lv_nmos w=3u l=0.13u ng=3
xswitch foot sel vss vss sg13_lv_nmos w=10u l=0.13u ng=8
.ends pixel
.subckt channel row sel0 sel1 out vss
xpix0 row sel0 vss pixel
xpix1 row sel1 vss pixel
xamp out row vss vss sg13_lv_nmos w=10u l=1u
.ends channel
.subckt array row0 row1 row2 row3 sel0 sel1 out0 out1 out2 out3 vss
xchannel0 row0 sel0 sel1 out0 vss channel
xchannel1 row1 sel0 sel1 out1 vss channel
xchannel2 row2 sel0 sel1 out2 vss channel
xchannel3 row3 sel0 sel1 out3 vss channel
.ends array
xdut row0 row1 row2 row3 sel0 sel1 out out1 out2 out3 0 array
