magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 -17 552 17
rect 75 52 109 374
rect 259 52 293 717
rect 167 236 201 717
rect 351 236 385 374
rect 443 236 477 717
rect 75 409 109 475
rect 351 409 385 475
rect 75 509 109 717
rect 0 1071 552 1105
<< metal1 >>
rect 0 -48 552 48
rect 63 147 305 193
rect 155 283 397 329
rect 63 555 489 601
rect 0 1040 552 1136
<< ndiff >>
rect 67 240 123 370
rect 153 240 209 370
rect 343 240 399 370
rect 429 240 485 370
<< ndiffc >>
rect 75 254 109 288
rect 167 254 201 288
rect 351 254 385 288
rect 443 254 477 288
rect 75 322 109 356
rect 167 322 201 356
rect 351 322 385 356
rect 443 322 477 356
<< nmos >>
rect 123 240 153 370
rect 399 240 429 370
<< nwell >>
rect -38 450 590 1126
<< pdiff >>
rect 67 513 123 713
rect 153 513 209 713
rect 159 513 215 713
rect 245 513 301 713
<< pdiffc >>
rect 75 528 109 562
rect 167 528 201 562
rect 259 528 293 562
rect 75 596 109 630
rect 167 596 201 630
rect 259 596 293 630
rect 75 664 109 698
rect 167 664 201 698
rect 259 664 293 698
<< pmos >>
rect 123 513 153 713
rect 215 513 245 713
<< poly >>
rect 123 214 153 240
rect 399 214 429 240
rect 123 370 153 513
rect 399 370 429 442
rect 59 415 153 469
rect 215 415 429 469
rect 215 442 245 513
rect 123 713 153 739
rect 215 713 245 739
<< polycont >>
rect 75 425 109 459
rect 351 425 385 459
<< pwell >>
rect 0 -17 552 395
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 75 153 109 187
rect 259 153 293 187
rect 167 289 201 323
rect 351 289 385 323
rect 75 561 109 595
rect 443 561 477 595
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
<< labels >>
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 0 1040 552 1136 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 1071 63 1105 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel locali s 75 596 109 630 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 75 288 109 322 0 FreeSans 200 0 0 0 CI
port 2 nsew signal input
flabel locali s 75 425 109 459 0 FreeSans 200 0 0 0 P
port 3 nsew signal input
flabel locali s 351 425 385 459 0 FreeSans 200 0 0 0 PB
port 4 nsew signal input
flabel locali s 167 288 201 322 0 FreeSans 200 0 0 0 Y
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 1088
string LEFclass CORE
string LEFsite wc_bit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 552 395
string MASKHINTS_PSDM 0 488 552 1088
<< end >>
