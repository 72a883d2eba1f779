magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 -17 92 17
rect 17 17 75 384
rect 17 694 75 1071
rect 0 1071 92 1105
<< metal1 >>
rect 0 -48 92 48
rect 0 1040 92 1136
<< nsubdiff >>
rect 29 694 63 938
<< nsubdiffcont >>
rect 29 731 63 765
rect 29 799 63 833
rect 29 867 63 901
<< nwell >>
rect -38 450 130 1126
<< psubdiff >>
rect 29 140 63 384
<< psubdiffcont >>
rect 29 177 63 211
rect 29 245 63 279
rect 29 313 63 347
<< pwell >>
rect 0 115 92 409
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
<< labels >>
flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 92 1136 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1088
string LEFclass CORE WELLTAP
string LEFsite wc_bit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 115 0 669 92 963
string MASKHINTS_PSDM 0 115 92 409 0 963 92 1088
<< end >>
