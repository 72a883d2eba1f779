magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 -17 920 17
rect 75 0 109 374
rect 443 0 477 374
rect 167 236 201 1008
rect 259 236 293 717
rect 351 236 385 717
rect 535 236 569 1008
rect 719 236 753 717
rect 811 236 845 374
rect 75 409 109 475
rect 443 409 477 475
rect 627 409 661 475
rect 75 509 109 1088
rect 443 509 477 717
rect 627 509 661 1008
rect 351 763 385 1088
rect 443 763 477 1008
rect 0 1071 920 1105
<< metal1 >>
rect 0 -48 920 48
rect 339 283 857 329
rect 63 419 397 465
rect 523 419 673 465
rect 247 555 765 601
rect 155 691 673 737
rect 431 827 581 873
rect 0 1040 920 1136
<< ndiff >>
rect 67 240 123 370
rect 153 240 209 370
rect 159 240 215 370
rect 245 240 301 370
rect 435 240 491 370
rect 521 240 577 370
rect 711 240 767 370
rect 797 240 853 370
<< ndiffc >>
rect 75 254 109 288
rect 167 254 201 288
rect 259 254 293 288
rect 443 254 477 288
rect 535 254 569 288
rect 719 254 753 288
rect 811 254 845 288
rect 75 322 109 356
rect 167 322 201 356
rect 259 322 293 356
rect 443 322 477 356
rect 535 322 569 356
rect 719 322 753 356
rect 811 322 845 356
<< nmos >>
rect 123 240 153 370
rect 215 240 245 370
rect 491 240 521 370
rect 767 240 797 370
<< nwell >>
rect -38 450 958 1126
<< pdiff >>
rect 67 513 123 713
rect 153 513 209 713
rect 343 513 399 713
rect 429 513 485 713
rect 619 513 675 713
rect 705 513 761 713
rect 343 767 399 967
rect 429 767 485 967
<< pdiffc >>
rect 75 528 109 562
rect 167 528 201 562
rect 351 528 385 562
rect 443 528 477 562
rect 627 528 661 562
rect 719 528 753 562
rect 75 596 109 630
rect 167 596 201 630
rect 351 596 385 630
rect 443 596 477 630
rect 627 596 661 630
rect 719 596 753 630
rect 75 664 109 698
rect 167 664 201 698
rect 351 664 385 698
rect 443 664 477 698
rect 627 664 661 698
rect 719 664 753 698
rect 351 782 385 816
rect 443 782 477 816
rect 351 850 385 884
rect 443 850 477 884
rect 351 918 385 952
rect 443 918 477 952
<< pmos >>
rect 123 513 153 713
rect 399 513 429 713
rect 675 513 705 713
rect 399 767 429 967
<< poly >>
rect 123 214 153 240
rect 215 214 245 240
rect 491 214 521 240
rect 767 214 797 240
rect 123 370 153 513
rect 215 370 245 442
rect 491 370 521 442
rect 767 370 797 442
rect 59 415 153 469
rect 215 415 521 469
rect 611 415 797 469
rect 399 442 429 513
rect 675 442 705 513
rect 123 713 153 739
rect 399 713 429 767
rect 675 713 705 739
rect 399 967 429 993
<< polycont >>
rect 75 425 109 459
rect 443 425 477 459
rect 627 425 661 459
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
rect 351 289 385 323
rect 811 289 845 323
rect 75 425 109 459
rect 351 425 385 459
rect 535 425 569 459
rect 627 425 661 459
rect 259 561 293 595
rect 443 561 477 595
rect 719 561 753 595
rect 167 697 201 731
rect 627 697 661 731
rect 443 833 477 867
rect 535 833 569 867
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
flabel locali s 259 288 293 322 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 1088
string LEFclass CORE
string LEFsite wc_bit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 920 395
string MASKHINTS_PSDM 0 488 920 1088
<< end >>
