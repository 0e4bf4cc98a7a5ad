magic
tech sky130A
magscale 1 2
timestamp 1797711567
<< checkpaint >>
rect -1260 -1288 2180 1832
<< nwell >>
rect 0 272 920 544
<< pwell >>
rect 0 0 920 272
<< nmos >>
rect 123 63 153 147
rect 215 63 245 147
rect 307 63 337 147
rect 399 63 429 147
rect 491 63 521 147
rect 583 63 613 147
rect 675 63 705 147
rect 767 63 797 147
<< pmos >>
rect 123 365 153 481
rect 215 365 245 481
rect 307 365 337 481
rect 399 365 429 481
rect 491 365 521 481
rect 583 365 613 481
rect 675 365 705 481
rect 767 365 797 481
<< ndiff >>
rect 63 122 123 147
rect 63 88 75 122
rect 109 88 123 122
rect 63 63 123 88
rect 153 122 215 147
rect 153 88 167 122
rect 201 88 215 122
rect 153 63 215 88
rect 245 122 307 147
rect 245 88 259 122
rect 293 88 307 122
rect 245 63 307 88
rect 337 122 399 147
rect 337 88 351 122
rect 385 88 399 122
rect 337 63 399 88
rect 429 122 491 147
rect 429 88 443 122
rect 477 88 491 122
rect 429 63 491 88
rect 521 122 583 147
rect 521 88 535 122
rect 569 88 583 122
rect 521 63 583 88
rect 613 122 675 147
rect 613 88 627 122
rect 661 88 675 122
rect 613 63 675 88
rect 705 122 767 147
rect 705 88 719 122
rect 753 88 767 122
rect 705 63 767 88
rect 797 122 857 147
rect 797 88 811 122
rect 845 88 857 122
rect 797 63 857 88
<< pdiff >>
rect 63 456 123 481
rect 63 422 75 456
rect 109 422 123 456
rect 63 365 123 422
rect 153 456 215 481
rect 153 422 167 456
rect 201 422 215 456
rect 153 365 215 422
rect 245 456 307 481
rect 245 422 259 456
rect 293 422 307 456
rect 245 365 307 422
rect 337 456 399 481
rect 337 422 351 456
rect 385 422 399 456
rect 337 365 399 422
rect 429 456 491 481
rect 429 422 443 456
rect 477 422 491 456
rect 429 365 491 422
rect 521 456 583 481
rect 521 422 535 456
rect 569 422 583 456
rect 521 365 583 422
rect 613 456 675 481
rect 613 422 627 456
rect 661 422 675 456
rect 613 365 675 422
rect 705 456 767 481
rect 705 422 719 456
rect 753 422 767 456
rect 705 365 767 422
rect 797 456 857 481
rect 797 422 811 456
rect 845 422 857 456
rect 797 365 857 422
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 259 88 293 122
rect 351 88 385 122
rect 443 88 477 122
rect 535 88 569 122
rect 627 88 661 122
rect 719 88 753 122
rect 811 88 845 122
<< pdiffc >>
rect 75 422 109 456
rect 167 422 201 456
rect 259 422 293 456
rect 351 422 385 456
rect 443 422 477 456
rect 535 422 569 456
rect 627 422 661 456
rect 719 422 753 456
rect 811 422 845 456
<< poly >>
rect 123 481 153 507
rect 215 481 245 507
rect 307 481 337 507
rect 399 481 429 507
rect 491 481 521 507
rect 583 481 613 507
rect 675 481 705 507
rect 767 481 797 507
rect 123 327 153 365
rect 59 317 153 327
rect 59 283 75 317
rect 109 283 153 317
rect 59 273 153 283
rect 215 299 245 365
rect 307 299 337 365
rect 215 289 337 299
rect 215 255 259 289
rect 293 255 337 289
rect 215 245 337 255
rect 59 221 153 231
rect 59 187 75 221
rect 109 187 153 221
rect 59 177 153 187
rect 123 147 153 177
rect 215 147 245 245
rect 307 147 337 245
rect 399 299 429 365
rect 491 299 521 365
rect 583 327 613 365
rect 675 327 705 365
rect 583 299 705 327
rect 399 289 705 299
rect 399 255 535 289
rect 569 273 705 289
rect 767 327 797 365
rect 767 317 861 327
rect 767 283 811 317
rect 845 283 861 317
rect 767 273 861 283
rect 569 255 613 273
rect 399 245 613 255
rect 399 147 429 245
rect 491 147 521 245
rect 583 147 613 245
rect 675 221 797 231
rect 675 187 719 221
rect 753 187 797 221
rect 675 177 797 187
rect 675 147 705 177
rect 767 147 797 177
rect 123 37 153 63
rect 215 37 245 63
rect 307 37 337 63
rect 399 37 429 63
rect 491 37 521 63
rect 583 37 613 63
rect 675 37 705 63
rect 767 37 797 63
<< polycont >>
rect 75 283 109 317
rect 259 255 293 289
rect 75 187 109 221
rect 535 255 569 289
rect 811 283 845 317
rect 719 187 753 221
<< locali >>
rect 0 527 29 561
rect 63 527 857 561
rect 891 527 920 561
rect 75 456 109 527
rect 75 317 109 422
rect 167 456 201 527
rect 167 406 201 422
rect 259 456 293 472
rect 259 406 293 422
rect 351 456 385 527
rect 351 406 385 422
rect 443 456 477 472
rect 59 283 75 317
rect 109 283 125 317
rect 443 289 477 422
rect 535 456 569 527
rect 535 406 569 422
rect 627 456 661 472
rect 627 406 661 422
rect 719 456 753 527
rect 719 406 753 422
rect 811 456 845 527
rect 811 317 845 422
rect 243 255 259 289
rect 293 255 477 289
rect 519 255 535 289
rect 569 255 585 289
rect 795 283 811 317
rect 845 283 861 317
rect 59 187 75 221
rect 109 187 125 221
rect 75 122 109 187
rect 75 17 109 88
rect 167 122 201 138
rect 167 17 201 88
rect 259 122 293 138
rect 259 72 293 88
rect 351 122 385 138
rect 351 17 385 88
rect 443 122 477 255
rect 703 187 719 221
rect 753 187 769 221
rect 443 72 477 88
rect 535 122 569 138
rect 535 17 569 88
rect 627 122 661 138
rect 627 72 661 88
rect 719 122 753 187
rect 719 17 753 88
rect 811 122 845 138
rect 811 17 845 88
rect 0 -17 29 17
rect 63 -17 857 17
rect 891 -17 920 17
rect 335 30 345 50
rect 205 30 215 50
<< viali >>
rect 29 527 63 561
rect 857 527 891 561
rect 259 422 293 456
rect 627 422 661 456
rect 535 255 569 289
rect 259 88 293 122
rect 627 88 661 122
rect 29 -17 63 17
rect 857 -17 891 17
<< metal1 >>
rect 14 518 20 570
rect 72 518 78 570
rect 842 518 848 570
rect 900 518 906 570
rect 253 456 345 490
rect 253 422 259 456
rect 293 422 345 456
rect 253 122 345 422
rect 253 88 259 122
rect 293 88 345 122
rect 253 54 345 88
rect 483 289 575 490
rect 483 255 535 289
rect 569 255 575 289
rect 483 54 575 255
rect 621 456 713 490
rect 621 422 627 456
rect 661 422 713 456
rect 621 122 713 422
rect 621 88 627 122
rect 661 88 713 122
rect 621 54 713 88
rect 14 -26 20 26
rect 72 -26 78 26
rect 842 -26 848 26
rect 900 -26 906 26
<< via1 >>
rect 20 561 72 570
rect 20 527 29 561
rect 29 527 63 561
rect 63 527 72 561
rect 20 518 72 527
rect 848 561 900 570
rect 848 527 857 561
rect 857 527 891 561
rect 891 527 900 561
rect 848 518 900 527
rect 20 17 72 26
rect 20 -17 29 17
rect 29 -17 63 17
rect 63 -17 72 17
rect 20 -26 72 -17
rect 848 17 900 26
rect 848 -17 857 17
rect 857 -17 891 17
rect 891 -17 900 17
rect 848 -26 900 -17
<< metal2 >>
rect 0 570 920 572
rect 0 518 20 570
rect 72 518 848 570
rect 900 518 920 570
rect 0 516 920 518
rect 0 26 920 28
rect 0 -26 20 26
rect 72 -26 848 26
rect 900 -26 920 26
rect 0 -28 920 -26
<< labels >>
flabel metal1 483 54 575 490 0 FreeSans 160 0 0 0 CK
port 1 nsew signal input
flabel metal1 253 54 345 490 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal output
flabel metal1 621 54 713 490 0 FreeSans 160 0 0 0 CLKB
port 3 nsew signal output
flabel metal2 0 -28 920 28 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 0 0 920 272 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 272 920 544 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal2 0 516 920 572 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 544
string generator tech/draw.tcl from sh_clkdrv.tcl
string LEFclass CORE
string LEFsite shale
string LEFsymmetry X Y
<< end >>
