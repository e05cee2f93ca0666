* mixing_array: the source array and the ten mixing cells, the drawn core
* cells 0 to 6 are the thermometer cells, 7 to 9 the binary cells of weight 4, 2 and 1

.subckt mixing_array sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9
+ lop lon vbsrc vbbleed vcas outp outn vss
xsrc src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 vbsrc vss source_array

xc0 sp0 sn0 lop lon src0 vbbleed vcas outp outn vss mixing_cell_w8
xc1 sp1 sn1 lop lon src1 vbbleed vcas outp outn vss mixing_cell_w8
xc2 sp2 sn2 lop lon src2 vbbleed vcas outp outn vss mixing_cell_w8
xc3 sp3 sn3 lop lon src3 vbbleed vcas outp outn vss mixing_cell_w8
xc4 sp4 sn4 lop lon src4 vbbleed vcas outp outn vss mixing_cell_w8
xc5 sp5 sn5 lop lon src5 vbbleed vcas outp outn vss mixing_cell_w8
xc6 sp6 sn6 lop lon src6 vbbleed vcas outp outn vss mixing_cell_w8
xc7 sp7 sn7 lop lon src7 vbbleed vcas outp outn vss mixing_cell_w4
xc8 sp8 sn8 lop lon src8 vbbleed vcas outp outn vss mixing_cell_w2
xc9 sp9 sn9 lop lon src9 vbbleed vcas outp outn vss mixing_cell_w1
.ends mixing_array
