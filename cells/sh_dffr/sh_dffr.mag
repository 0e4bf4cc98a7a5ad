magic
tech sky130A
magscale 1 2
timestamp 1797798194
<< checkpaint >>
rect -1260 -1288 3192 1968
<< nwell >>
rect 0 340 1932 680
<< pwell >>
rect 0 0 1932 340
<< nmos >>
rect 123 63 153 147
rect 215 63 245 147
rect 307 63 337 147
rect 399 63 429 147
rect 491 63 521 147
rect 583 63 613 147
rect 675 63 705 147
rect 767 63 797 147
rect 859 63 889 147
rect 951 63 981 147
rect 1043 63 1073 147
rect 1135 63 1165 147
rect 1227 63 1257 147
rect 1319 63 1349 147
rect 1411 63 1441 147
rect 1503 63 1533 147
rect 1595 63 1625 147
rect 1687 63 1717 147
rect 1779 63 1809 147
<< pmos >>
rect 123 533 153 617
rect 215 533 245 617
rect 307 533 337 617
rect 399 533 429 617
rect 491 533 521 617
rect 583 533 613 617
rect 675 533 705 617
rect 767 533 797 617
rect 859 533 889 617
rect 951 533 981 617
rect 1043 533 1073 617
rect 1135 533 1165 617
rect 1227 533 1257 617
rect 1319 533 1349 617
rect 1411 533 1441 617
rect 1503 533 1533 617
rect 1595 533 1625 617
rect 1687 533 1717 617
rect 1779 533 1809 617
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
rect 521 63 583 147
rect 613 122 675 147
rect 613 88 627 122
rect 661 88 675 122
rect 613 63 675 88
rect 705 122 767 147
rect 705 88 719 122
rect 753 88 767 122
rect 705 63 767 88
rect 797 122 859 147
rect 797 88 811 122
rect 845 88 859 122
rect 797 63 859 88
rect 889 63 951 147
rect 981 122 1043 147
rect 981 88 995 122
rect 1029 88 1043 122
rect 981 63 1043 88
rect 1073 122 1135 147
rect 1073 88 1087 122
rect 1121 88 1135 122
rect 1073 63 1135 88
rect 1165 63 1227 147
rect 1257 122 1319 147
rect 1257 88 1271 122
rect 1305 88 1319 122
rect 1257 63 1319 88
rect 1349 122 1411 147
rect 1349 88 1363 122
rect 1397 88 1411 122
rect 1349 63 1411 88
rect 1441 122 1503 147
rect 1441 88 1455 122
rect 1489 88 1503 122
rect 1441 63 1503 88
rect 1533 122 1595 147
rect 1533 88 1547 122
rect 1581 88 1595 122
rect 1533 63 1595 88
rect 1625 122 1687 147
rect 1625 88 1639 122
rect 1673 88 1687 122
rect 1625 63 1687 88
rect 1717 122 1779 147
rect 1717 88 1731 122
rect 1765 88 1779 122
rect 1717 63 1779 88
rect 1809 122 1869 147
rect 1809 88 1823 122
rect 1857 88 1869 122
rect 1809 63 1869 88
<< pdiff >>
rect 63 592 123 617
rect 63 558 75 592
rect 109 558 123 592
rect 63 533 123 558
rect 153 592 215 617
rect 153 558 167 592
rect 201 558 215 592
rect 153 533 215 558
rect 245 592 307 617
rect 245 558 259 592
rect 293 558 307 592
rect 245 533 307 558
rect 337 592 399 617
rect 337 558 351 592
rect 385 558 399 592
rect 337 533 399 558
rect 429 592 491 617
rect 429 558 443 592
rect 477 558 491 592
rect 429 533 491 558
rect 521 592 583 617
rect 521 558 535 592
rect 569 558 583 592
rect 521 533 583 558
rect 613 533 675 617
rect 705 592 767 617
rect 705 558 719 592
rect 753 558 767 592
rect 705 533 767 558
rect 797 592 859 617
rect 797 558 811 592
rect 845 558 859 592
rect 797 533 859 558
rect 889 592 951 617
rect 889 558 903 592
rect 937 558 951 592
rect 889 533 951 558
rect 981 533 1043 617
rect 1073 592 1135 617
rect 1073 558 1087 592
rect 1121 558 1135 592
rect 1073 533 1135 558
rect 1165 592 1227 617
rect 1165 558 1179 592
rect 1213 558 1227 592
rect 1165 533 1227 558
rect 1257 592 1319 617
rect 1257 558 1271 592
rect 1305 558 1319 592
rect 1257 533 1319 558
rect 1349 533 1411 617
rect 1441 592 1503 617
rect 1441 558 1455 592
rect 1489 558 1503 592
rect 1441 533 1503 558
rect 1533 592 1595 617
rect 1533 558 1547 592
rect 1581 558 1595 592
rect 1533 533 1595 558
rect 1625 592 1687 617
rect 1625 558 1639 592
rect 1673 558 1687 592
rect 1625 533 1687 558
rect 1717 592 1779 617
rect 1717 558 1731 592
rect 1765 558 1779 592
rect 1717 533 1779 558
rect 1809 592 1869 617
rect 1809 558 1823 592
rect 1857 558 1869 592
rect 1809 533 1869 558
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 259 88 293 122
rect 351 88 385 122
rect 443 88 477 122
rect 627 88 661 122
rect 719 88 753 122
rect 811 88 845 122
rect 995 88 1029 122
rect 1087 88 1121 122
rect 1271 88 1305 122
rect 1363 88 1397 122
rect 1455 88 1489 122
rect 1547 88 1581 122
rect 1639 88 1673 122
rect 1731 88 1765 122
rect 1823 88 1857 122
<< pdiffc >>
rect 75 558 109 592
rect 167 558 201 592
rect 259 558 293 592
rect 351 558 385 592
rect 443 558 477 592
rect 535 558 569 592
rect 719 558 753 592
rect 811 558 845 592
rect 903 558 937 592
rect 1087 558 1121 592
rect 1179 558 1213 592
rect 1271 558 1305 592
rect 1455 558 1489 592
rect 1547 558 1581 592
rect 1639 558 1673 592
rect 1731 558 1765 592
rect 1823 558 1857 592
<< poly >>
rect 123 617 153 643
rect 215 617 245 643
rect 307 617 337 643
rect 399 617 429 643
rect 491 617 521 643
rect 583 617 613 643
rect 675 617 705 643
rect 767 617 797 643
rect 859 617 889 643
rect 951 617 981 643
rect 1043 617 1073 643
rect 1135 617 1165 643
rect 1227 617 1257 643
rect 1319 617 1349 643
rect 1411 617 1441 643
rect 1503 617 1533 643
rect 1595 617 1625 643
rect 1687 617 1717 643
rect 1779 617 1809 643
rect 123 435 153 533
rect 59 425 153 435
rect 59 391 75 425
rect 109 391 153 425
rect 59 381 153 391
rect 215 435 245 533
rect 307 435 337 533
rect 215 425 355 435
rect 215 391 305 425
rect 339 391 355 425
rect 215 381 355 391
rect 59 221 153 231
rect 59 187 75 221
rect 109 187 153 221
rect 59 177 153 187
rect 123 147 153 177
rect 215 147 245 381
rect 307 147 337 381
rect 399 333 429 533
rect 491 435 521 533
rect 473 425 539 435
rect 473 391 489 425
rect 523 391 539 425
rect 473 381 539 391
rect 381 323 447 333
rect 381 289 397 323
rect 431 289 447 323
rect 381 279 447 289
rect 381 221 447 231
rect 381 187 397 221
rect 431 187 447 221
rect 381 177 447 187
rect 399 147 429 177
rect 491 147 521 381
rect 583 333 613 533
rect 675 333 705 533
rect 767 435 797 533
rect 749 425 815 435
rect 749 391 765 425
rect 799 391 815 425
rect 749 381 815 391
rect 859 333 889 533
rect 951 435 981 533
rect 933 425 999 435
rect 933 391 949 425
rect 983 391 999 425
rect 933 381 999 391
rect 565 323 631 333
rect 565 289 581 323
rect 615 289 631 323
rect 565 279 631 289
rect 675 323 769 333
rect 675 289 719 323
rect 753 289 769 323
rect 675 279 769 289
rect 841 323 907 333
rect 841 289 857 323
rect 891 289 907 323
rect 841 279 907 289
rect 583 147 613 279
rect 675 147 705 279
rect 749 221 815 231
rect 749 187 765 221
rect 799 187 815 221
rect 749 177 815 187
rect 767 147 797 177
rect 859 147 889 279
rect 951 147 981 381
rect 1043 333 1073 533
rect 1135 435 1165 533
rect 1117 425 1183 435
rect 1117 391 1133 425
rect 1167 391 1183 425
rect 1117 381 1183 391
rect 1025 323 1091 333
rect 1025 289 1041 323
rect 1075 289 1091 323
rect 1025 279 1091 289
rect 1043 147 1073 279
rect 1135 147 1165 381
rect 1227 231 1257 533
rect 1319 435 1349 533
rect 1301 425 1367 435
rect 1301 391 1317 425
rect 1351 391 1367 425
rect 1301 381 1367 391
rect 1209 221 1275 231
rect 1209 187 1225 221
rect 1259 187 1275 221
rect 1209 177 1275 187
rect 1227 147 1257 177
rect 1319 147 1349 381
rect 1411 333 1441 533
rect 1503 435 1533 533
rect 1485 425 1551 435
rect 1485 391 1501 425
rect 1535 391 1551 425
rect 1485 381 1551 391
rect 1595 333 1625 533
rect 1687 333 1717 533
rect 1779 333 1809 533
rect 1393 323 1459 333
rect 1393 289 1409 323
rect 1443 289 1459 323
rect 1393 279 1459 289
rect 1577 323 1643 333
rect 1577 289 1593 323
rect 1627 289 1643 323
rect 1577 279 1643 289
rect 1687 323 1827 333
rect 1687 289 1777 323
rect 1811 289 1827 323
rect 1687 279 1827 289
rect 1411 147 1441 279
rect 1485 221 1551 231
rect 1485 187 1501 221
rect 1535 187 1551 221
rect 1485 177 1551 187
rect 1503 147 1533 177
rect 1595 147 1625 279
rect 1687 221 1827 231
rect 1687 187 1777 221
rect 1811 187 1827 221
rect 1687 177 1827 187
rect 1687 147 1717 177
rect 1779 147 1809 177
rect 123 37 153 63
rect 215 37 245 63
rect 307 37 337 63
rect 399 37 429 63
rect 491 37 521 63
rect 583 37 613 63
rect 675 37 705 63
rect 767 37 797 63
rect 859 37 889 63
rect 951 37 981 63
rect 1043 37 1073 63
rect 1135 37 1165 63
rect 1227 37 1257 63
rect 1319 37 1349 63
rect 1411 37 1441 63
rect 1503 37 1533 63
rect 1595 37 1625 63
rect 1687 37 1717 63
rect 1779 37 1809 63
<< polycont >>
rect 75 391 109 425
rect 305 391 339 425
rect 75 187 109 221
rect 489 391 523 425
rect 397 289 431 323
rect 397 187 431 221
rect 765 391 799 425
rect 949 391 983 425
rect 581 289 615 323
rect 719 289 753 323
rect 857 289 891 323
rect 765 187 799 221
rect 1133 391 1167 425
rect 1041 289 1075 323
rect 1317 391 1351 425
rect 1225 187 1259 221
rect 1501 391 1535 425
rect 1409 289 1443 323
rect 1593 289 1627 323
rect 1777 289 1811 323
rect 1501 187 1535 221
rect 1777 187 1811 221
<< locali >>
rect 0 663 29 697
rect 63 663 765 697
rect 799 663 1869 697
rect 1903 663 1932 697
rect 75 592 109 663
rect 75 425 109 558
rect 167 592 201 663
rect 167 542 201 558
rect 259 592 293 608
rect 259 493 293 558
rect 351 592 385 663
rect 351 542 385 558
rect 443 592 477 608
rect 443 493 477 558
rect 535 592 569 608
rect 719 592 753 663
rect 569 558 627 592
rect 535 542 569 558
rect 719 542 753 558
rect 811 592 845 608
rect 811 493 845 558
rect 903 592 937 608
rect 1087 592 1121 663
rect 937 558 949 592
rect 903 542 937 558
rect 1087 542 1121 558
rect 1179 592 1213 608
rect 1179 493 1213 558
rect 1271 592 1305 663
rect 1271 542 1305 558
rect 1455 592 1489 608
rect 1455 493 1489 558
rect 1547 592 1581 663
rect 1547 542 1581 558
rect 1639 592 1673 608
rect 1639 493 1673 558
rect 1731 592 1765 663
rect 1731 542 1765 558
rect 1823 592 1857 663
rect 247 459 293 493
rect 431 459 477 493
rect 673 459 1259 493
rect 673 425 707 459
rect 59 391 75 425
rect 109 391 125 425
rect 289 391 305 425
rect 339 391 355 425
rect 473 391 489 425
rect 523 391 539 425
rect 627 391 707 425
rect 749 391 765 425
rect 799 391 815 425
rect 933 391 949 425
rect 983 391 1041 425
rect 1117 391 1133 425
rect 1167 391 1183 425
rect 75 357 109 391
rect 627 357 661 391
rect 1225 357 1259 459
rect 1455 459 1501 493
rect 1639 459 1685 493
rect 1317 425 1351 459
rect 1301 391 1317 425
rect 1351 391 1367 425
rect 1485 391 1501 425
rect 1535 391 1719 425
rect 75 323 431 357
rect 581 323 661 357
rect 1133 323 1259 357
rect 1685 357 1719 391
rect 1823 357 1857 558
rect 1685 323 1857 357
rect 381 289 397 323
rect 431 289 447 323
rect 565 289 581 323
rect 615 289 631 323
rect 703 289 719 323
rect 753 289 769 323
rect 841 289 857 323
rect 891 289 907 323
rect 1025 289 1041 323
rect 1075 289 1091 323
rect 719 255 891 289
rect 1133 221 1167 323
rect 1393 289 1409 323
rect 1443 289 1459 323
rect 1577 289 1593 323
rect 1627 289 1643 323
rect 1761 289 1777 323
rect 1811 289 1827 323
rect 1225 255 1351 289
rect 1409 255 1501 289
rect 1535 255 1627 289
rect 1225 221 1259 255
rect 59 187 75 221
rect 109 187 125 221
rect 247 187 293 221
rect 381 187 397 221
rect 431 187 477 221
rect 749 187 765 221
rect 799 187 845 221
rect 75 122 109 187
rect 75 17 109 88
rect 167 122 201 138
rect 167 17 201 88
rect 259 122 293 187
rect 259 72 293 88
rect 351 122 385 138
rect 351 17 385 88
rect 443 122 477 187
rect 443 17 477 88
rect 627 122 661 138
rect 627 72 661 88
rect 719 122 753 138
rect 719 72 753 88
rect 811 122 845 187
rect 1087 187 1167 221
rect 1209 187 1225 221
rect 1259 187 1275 221
rect 1351 187 1397 221
rect 995 122 1029 138
rect 983 88 995 122
rect 811 17 845 88
rect 995 72 1029 88
rect 1087 122 1121 187
rect 1087 72 1121 88
rect 1271 122 1305 138
rect 1271 17 1305 88
rect 1363 122 1397 187
rect 1363 72 1397 88
rect 1455 187 1501 221
rect 1535 187 1551 221
rect 1639 187 1685 221
rect 1761 187 1777 221
rect 1811 187 1857 221
rect 1455 122 1489 187
rect 1455 17 1489 88
rect 1547 122 1581 138
rect 1547 17 1581 88
rect 1639 122 1673 187
rect 1639 72 1673 88
rect 1731 122 1765 138
rect 1731 17 1765 88
rect 1823 122 1857 187
rect 1823 17 1857 88
rect 0 -17 29 17
rect 63 -17 765 17
rect 799 -17 1869 17
rect 1903 -17 1932 17
<< viali >>
rect 29 663 63 697
rect 765 663 799 697
rect 1869 663 1903 697
rect 627 558 661 592
rect 949 558 983 592
rect 213 459 247 493
rect 397 459 431 493
rect 305 391 339 425
rect 489 391 523 425
rect 765 391 799 425
rect 1041 391 1075 425
rect 1133 391 1167 425
rect 1317 459 1351 493
rect 1501 459 1535 493
rect 1685 459 1719 493
rect 857 289 891 323
rect 1041 289 1075 323
rect 1317 289 1351 323
rect 1501 255 1535 289
rect 213 187 247 221
rect 627 88 661 122
rect 719 88 753 122
rect 1317 187 1351 221
rect 949 88 983 122
rect 1685 187 1719 221
rect 29 -17 63 17
rect 765 -17 799 17
rect 1869 -17 1903 17
<< metal1 >>
rect 14 654 20 706
rect 72 654 78 706
rect 750 654 756 706
rect 808 654 814 706
rect 1854 654 1860 706
rect 1912 654 1918 706
rect 204 570 256 576
rect 204 512 256 518
rect 207 493 253 512
rect 207 459 213 493
rect 247 459 253 493
rect 207 447 253 459
rect 391 493 437 505
rect 391 459 397 493
rect 431 459 437 493
rect 391 447 437 459
rect 112 366 164 372
rect 112 308 164 314
rect 124 236 152 308
rect 112 230 164 236
rect 216 233 244 447
rect 296 434 348 440
rect 296 376 348 382
rect 400 372 428 447
rect 483 425 529 626
rect 621 592 667 604
rect 621 558 627 592
rect 661 558 667 592
rect 621 546 667 558
rect 483 391 489 425
rect 523 391 529 425
rect 388 366 440 372
rect 388 308 440 314
rect 112 172 164 178
rect 207 221 253 233
rect 207 187 213 221
rect 247 187 253 221
rect 207 175 253 187
rect 400 168 428 308
rect 483 304 529 391
rect 630 372 658 546
rect 768 437 796 654
rect 759 425 805 437
rect 759 391 765 425
rect 799 391 805 425
rect 759 379 805 391
rect 618 366 670 372
rect 618 308 670 314
rect 851 323 897 626
rect 943 592 989 604
rect 943 558 949 592
rect 983 558 989 592
rect 943 546 989 558
rect 480 298 532 304
rect 480 240 532 246
rect 388 162 440 168
rect 388 104 440 110
rect 483 54 529 240
rect 630 134 658 308
rect 851 289 857 323
rect 891 289 897 323
rect 710 162 762 168
rect 621 122 667 134
rect 621 88 627 122
rect 661 88 667 122
rect 710 104 719 110
rect 621 76 667 88
rect 713 88 719 104
rect 753 104 762 110
rect 753 88 759 104
rect 713 76 759 88
rect 851 54 897 289
rect 952 168 980 546
rect 1032 502 1084 508
rect 1032 444 1084 450
rect 1035 425 1081 444
rect 1127 440 1173 626
rect 1308 570 1360 576
rect 1308 512 1360 518
rect 1311 493 1357 512
rect 1311 459 1317 493
rect 1351 459 1357 493
rect 1311 447 1357 459
rect 1492 502 1544 508
rect 1492 444 1544 450
rect 1679 493 1725 505
rect 1679 459 1685 493
rect 1719 459 1725 493
rect 1679 447 1725 459
rect 1768 502 1820 508
rect 1035 391 1041 425
rect 1075 391 1081 425
rect 1035 379 1081 391
rect 1124 434 1176 440
rect 1124 376 1176 382
rect 1035 323 1081 335
rect 1035 304 1041 323
rect 1032 298 1041 304
rect 1075 304 1081 323
rect 1075 298 1084 304
rect 1032 240 1084 246
rect 940 162 992 168
rect 940 104 949 110
rect 943 88 949 104
rect 983 104 992 110
rect 983 88 989 104
rect 943 76 989 88
rect 1127 54 1173 376
rect 1688 372 1716 447
rect 1768 444 1820 450
rect 1308 366 1360 372
rect 1308 308 1317 314
rect 1311 289 1317 308
rect 1351 308 1360 314
rect 1676 366 1728 372
rect 1676 308 1728 314
rect 1351 289 1357 308
rect 1311 277 1357 289
rect 1495 289 1541 301
rect 1495 255 1501 289
rect 1535 255 1541 289
rect 1495 243 1541 255
rect 1308 230 1360 236
rect 1308 172 1360 178
rect 1504 168 1532 243
rect 1688 233 1716 308
rect 1780 236 1808 444
rect 1679 221 1725 233
rect 1679 187 1685 221
rect 1719 187 1725 221
rect 1679 175 1725 187
rect 1768 230 1820 236
rect 1768 172 1820 178
rect 1492 162 1544 168
rect 1492 104 1544 110
rect 14 -26 20 26
rect 72 -26 78 26
rect 750 -26 756 26
rect 808 -26 814 26
rect 1854 -26 1860 26
rect 1912 -26 1918 26
<< via1 >>
rect 20 697 72 706
rect 20 663 29 697
rect 29 663 63 697
rect 63 663 72 697
rect 20 654 72 663
rect 756 697 808 706
rect 756 663 765 697
rect 765 663 799 697
rect 799 663 808 697
rect 756 654 808 663
rect 1860 697 1912 706
rect 1860 663 1869 697
rect 1869 663 1903 697
rect 1903 663 1912 697
rect 1860 654 1912 663
rect 204 518 256 570
rect 112 314 164 366
rect 296 425 348 434
rect 296 391 305 425
rect 305 391 339 425
rect 339 391 348 425
rect 296 382 348 391
rect 388 314 440 366
rect 112 178 164 230
rect 618 314 670 366
rect 480 246 532 298
rect 388 110 440 162
rect 710 122 762 162
rect 710 110 719 122
rect 719 110 753 122
rect 753 110 762 122
rect 1032 450 1084 502
rect 1308 518 1360 570
rect 1492 493 1544 502
rect 1492 459 1501 493
rect 1501 459 1535 493
rect 1535 459 1544 493
rect 1492 450 1544 459
rect 1768 450 1820 502
rect 1124 425 1176 434
rect 1124 391 1133 425
rect 1133 391 1167 425
rect 1167 391 1176 425
rect 1124 382 1176 391
rect 1032 289 1041 298
rect 1041 289 1075 298
rect 1075 289 1084 298
rect 1032 246 1084 289
rect 940 122 992 162
rect 940 110 949 122
rect 949 110 983 122
rect 983 110 992 122
rect 1308 323 1360 366
rect 1308 314 1317 323
rect 1317 314 1351 323
rect 1351 314 1360 323
rect 1676 314 1728 366
rect 1308 221 1360 230
rect 1308 187 1317 221
rect 1317 187 1351 221
rect 1351 187 1360 221
rect 1308 178 1360 187
rect 1768 178 1820 230
rect 1492 110 1544 162
rect 20 17 72 26
rect 20 -17 29 17
rect 29 -17 63 17
rect 63 -17 72 17
rect 20 -26 72 -17
rect 756 17 808 26
rect 756 -17 765 17
rect 765 -17 799 17
rect 799 -17 808 17
rect 756 -26 808 -17
rect 1860 17 1912 26
rect 1860 -17 1869 17
rect 1869 -17 1903 17
rect 1903 -17 1912 17
rect 1860 -26 1912 -17
<< metal2 >>
rect 0 706 1932 708
rect 0 654 20 706
rect 72 654 756 706
rect 808 654 1860 706
rect 1912 654 1932 706
rect 0 652 1932 654
rect 198 518 204 570
rect 256 558 262 570
rect 1302 558 1308 570
rect 256 530 1308 558
rect 256 518 262 530
rect 1302 518 1308 530
rect 1360 518 1366 570
rect 1026 450 1032 502
rect 1084 490 1090 502
rect 1486 490 1492 502
rect 1084 462 1492 490
rect 1084 450 1090 462
rect 1486 450 1492 462
rect 1544 490 1550 502
rect 1762 490 1768 502
rect 1544 462 1768 490
rect 1544 450 1550 462
rect 1762 450 1768 462
rect 1820 450 1826 502
rect 290 382 296 434
rect 348 422 354 434
rect 1118 422 1124 434
rect 348 394 1124 422
rect 348 382 354 394
rect 1118 382 1124 394
rect 1176 382 1182 434
rect 106 314 112 366
rect 164 354 170 366
rect 382 354 388 366
rect 164 326 388 354
rect 164 314 170 326
rect 382 314 388 326
rect 440 314 446 366
rect 612 314 618 366
rect 670 354 676 366
rect 1302 354 1308 366
rect 670 326 1308 354
rect 670 314 676 326
rect 1302 314 1308 326
rect 1360 314 1366 366
rect 1670 314 1676 366
rect 1728 354 1734 366
rect 1728 326 1900 354
rect 1728 314 1734 326
rect 474 246 480 298
rect 532 286 538 298
rect 1026 286 1032 298
rect 532 258 1032 286
rect 532 246 538 258
rect 1026 246 1032 258
rect 1084 246 1090 298
rect 106 218 112 230
rect 32 190 112 218
rect 106 178 112 190
rect 164 178 170 230
rect 1302 178 1308 230
rect 1360 218 1366 230
rect 1762 218 1768 230
rect 1360 190 1768 218
rect 1360 178 1366 190
rect 1762 178 1768 190
rect 1820 178 1826 230
rect 382 110 388 162
rect 440 150 446 162
rect 704 150 710 162
rect 440 122 710 150
rect 440 110 446 122
rect 704 110 710 122
rect 762 110 768 162
rect 934 110 940 162
rect 992 150 998 162
rect 1486 150 1492 162
rect 992 122 1492 150
rect 992 110 998 122
rect 1486 110 1492 122
rect 1544 110 1550 162
rect 0 26 1932 28
rect 0 -26 20 26
rect 72 -26 756 26
rect 808 -26 1860 26
rect 1912 -26 1932 26
rect 0 -28 1932 -26
<< labels >>
flabel pwell 0 0 1932 340 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 340 1932 680 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal2 0 652 1932 708 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 0 -28 1932 28 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 483 54 529 626 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 851 54 897 626 0 FreeSans 160 0 0 0 CLKB
port 2 nsew signal input
flabel metal1 1167 54 1173 382 0 FreeSans 160 0 0 0 RESET_B
port 5 nsew signal input
flabel metal2 1688 326 1900 354 0 FreeSans 160 0 0 0 Q
port 4 nsew signal output
flabel metal2 32 190 152 218 0 FreeSans 160 0 0 0 D
port 3 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1932 680
string generator tech/draw.tcl from sh_dffr.tcl
string LEFclass CORE
string LEFsite shale
string LEFsymmetry X Y
<< end >>
