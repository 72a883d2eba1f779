magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 -17 276 17
rect 75 0 109 374
rect 167 52 201 1008
rect 75 409 109 475
rect 75 509 109 1088
rect 0 1071 276 1105
<< metal1 >>
rect 0 -48 276 48
rect 0 1040 276 1136
<< ndiff >>
rect 67 56 123 186
rect 153 56 209 186
rect 67 240 123 370
rect 153 240 209 370
<< ndiffc >>
rect 75 70 109 104
rect 167 70 201 104
rect 75 138 109 172
rect 167 138 201 172
rect 75 254 109 288
rect 167 254 201 288
rect 75 322 109 356
rect 167 322 201 356
<< nmos >>
rect 123 56 153 186
rect 123 240 153 370
<< nwell >>
rect -38 450 314 1126
<< pdiff >>
rect 67 513 123 713
rect 153 513 209 713
rect 67 767 123 967
rect 153 767 209 967
<< pdiffc >>
rect 75 528 109 562
rect 167 528 201 562
rect 75 596 109 630
rect 167 596 201 630
rect 75 664 109 698
rect 167 664 201 698
rect 75 782 109 816
rect 167 782 201 816
rect 75 850 109 884
rect 167 850 201 884
rect 75 918 109 952
rect 167 918 201 952
<< pmos >>
rect 123 513 153 713
rect 123 767 153 967
<< poly >>
rect 123 30 153 56
rect 123 186 153 240
rect 123 370 153 513
rect 59 415 153 469
rect 123 713 153 767
rect 123 967 153 993
<< polycont >>
rect 75 425 109 459
<< pwell >>
rect 0 -17 276 395
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
<< labels >>
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 0 1040 276 1136 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 1071 63 1105 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 75 425 109 459 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 167 104 201 138 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 1088
string LEFclass CORE
string LEFsite wc_bit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 395
string MASKHINTS_PSDM 0 488 276 1088
<< end >>
