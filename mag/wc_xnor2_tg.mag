magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 -17 920 17
rect 75 0 109 374
rect 351 0 385 190
rect 443 52 477 190
rect 535 52 569 717
rect 167 236 201 717
rect 259 236 293 717
rect 351 236 385 1008
rect 443 236 477 374
rect 627 236 661 717
rect 719 236 753 374
rect 811 236 845 717
rect 75 409 109 475
rect 443 409 477 475
rect 719 409 753 475
rect 75 509 109 1088
rect 443 509 477 1088
rect 719 509 753 1008
rect 0 1071 920 1105
<< metal1 >>
rect 0 -48 920 48
rect 431 147 581 193
rect 247 283 857 329
rect 63 419 397 465
rect 523 419 765 465
rect 155 555 673 601
rect 339 691 765 737
rect 0 1040 920 1136
<< ndiff >>
rect 343 56 399 186
rect 429 56 485 186
rect 67 240 123 370
rect 153 240 209 370
rect 343 240 399 370
rect 429 240 485 370
rect 619 240 675 370
rect 705 240 761 370
<< ndiffc >>
rect 351 70 385 104
rect 443 70 477 104
rect 351 138 385 172
rect 443 138 477 172
rect 75 254 109 288
rect 167 254 201 288
rect 351 254 385 288
rect 443 254 477 288
rect 627 254 661 288
rect 719 254 753 288
rect 75 322 109 356
rect 167 322 201 356
rect 351 322 385 356
rect 443 322 477 356
rect 627 322 661 356
rect 719 322 753 356
<< nmos >>
rect 399 56 429 186
rect 123 240 153 370
rect 399 240 429 370
rect 675 240 705 370
<< nwell >>
rect -38 450 958 1126
<< pdiff >>
rect 67 513 123 713
rect 153 513 209 713
rect 159 513 215 713
rect 245 513 301 713
rect 435 513 491 713
rect 521 513 577 713
rect 711 513 767 713
rect 797 513 853 713
<< pdiffc >>
rect 75 528 109 562
rect 167 528 201 562
rect 259 528 293 562
rect 443 528 477 562
rect 535 528 569 562
rect 719 528 753 562
rect 811 528 845 562
rect 75 596 109 630
rect 167 596 201 630
rect 259 596 293 630
rect 443 596 477 630
rect 535 596 569 630
rect 719 596 753 630
rect 811 596 845 630
rect 75 664 109 698
rect 167 664 201 698
rect 259 664 293 698
rect 443 664 477 698
rect 535 664 569 698
rect 719 664 753 698
rect 811 664 845 698
<< pmos >>
rect 123 513 153 713
rect 215 513 245 713
rect 491 513 521 713
rect 767 513 797 713
<< poly >>
rect 399 30 429 56
rect 399 186 429 240
rect 123 214 153 240
rect 675 214 705 240
rect 123 370 153 513
rect 399 370 429 442
rect 675 370 705 442
rect 59 415 153 469
rect 215 415 521 469
rect 675 415 797 469
rect 215 442 245 513
rect 491 442 521 513
rect 767 442 797 513
rect 123 713 153 739
rect 215 713 245 739
rect 491 713 521 739
rect 767 713 797 739
<< polycont >>
rect 75 425 109 459
rect 443 425 477 459
rect 719 425 753 459
<< pwell >>
rect 0 -17 920 395
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 443 153 477 187
rect 535 153 569 187
rect 259 289 293 323
rect 443 289 477 323
rect 719 289 753 323
rect 811 289 845 323
rect 75 425 109 459
rect 351 425 385 459
rect 535 425 569 459
rect 719 425 753 459
rect 167 561 201 595
rect 627 561 661 595
rect 351 697 385 731
rect 719 697 753 731
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
<< labels >>
flabel metal1 s 0 -48 920 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 1040 920 1136 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 1071 63 1105 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel locali s 75 425 109 459 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 443 425 477 459 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 259 596 293 630 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 1088
string LEFclass CORE
string LEFsite wc_bit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 920 395
string MASKHINTS_PSDM 0 488 920 1088
<< end >>
