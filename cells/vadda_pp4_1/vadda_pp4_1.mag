magic
tech sky130A
magscale 1 2
timestamp 1797483624
<< checkpaint >>
rect -1260 1842 2824 1852
rect -1298 -999 2862 1842
rect -1260 -1308 2824 -999
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 201
<< nmos >>
rect 80 47 110 177
rect 270 47 300 177
rect 390 47 420 193
rect 575 47 605 131
rect 767 47 797 131
rect 863 47 893 131
rect 1053 47 1083 131
rect 1243 47 1273 177
rect 1454 47 1484 177
<< pmoshvt >>
rect 80 297 110 497
rect 270 297 300 497
rect 390 333 420 463
rect 575 333 605 425
rect 672 333 702 463
rect 767 333 797 425
rect 863 333 893 425
rect 958 333 988 463
rect 1053 333 1083 425
rect 1148 333 1178 463
rect 1243 297 1273 497
rect 1454 297 1484 497
<< ndiff >>
rect 340 177 390 193
rect 27 101 80 177
rect 27 67 35 101
rect 69 67 80 101
rect 27 47 80 67
rect 110 93 163 177
rect 110 59 121 93
rect 155 59 163 93
rect 110 47 163 59
rect 217 101 270 177
rect 217 67 225 101
rect 259 67 270 101
rect 217 47 270 67
rect 300 93 390 177
rect 300 59 311 93
rect 345 59 390 93
rect 300 47 390 59
rect 420 131 470 193
rect 420 101 575 131
rect 420 67 431 101
rect 465 67 575 101
rect 420 47 575 67
rect 605 101 658 131
rect 605 67 616 101
rect 650 67 658 101
rect 605 47 658 67
rect 714 101 767 131
rect 714 67 722 101
rect 756 67 767 101
rect 714 47 767 67
rect 797 101 863 131
rect 797 67 808 101
rect 842 67 863 101
rect 797 47 863 67
rect 893 101 946 131
rect 893 67 904 101
rect 938 67 946 101
rect 893 47 946 67
rect 1000 101 1053 131
rect 1000 67 1008 101
rect 1042 67 1053 101
rect 1000 47 1053 67
rect 1083 101 1136 131
rect 1083 67 1094 101
rect 1128 67 1136 101
rect 1083 47 1136 67
rect 1190 93 1243 177
rect 1190 59 1198 93
rect 1232 59 1243 93
rect 1190 47 1243 59
rect 1273 101 1326 177
rect 1273 67 1284 101
rect 1318 67 1326 101
rect 1273 47 1326 67
rect 1401 93 1454 177
rect 1401 59 1409 93
rect 1443 59 1454 93
rect 1401 47 1454 59
rect 1484 101 1537 177
rect 1484 67 1495 101
rect 1529 67 1537 101
rect 1484 47 1537 67
<< pdiff >>
rect 27 477 80 497
rect 27 443 35 477
rect 69 443 80 477
rect 27 375 80 443
rect 27 341 35 375
rect 69 341 80 375
rect 27 297 80 341
rect 110 485 163 497
rect 110 451 121 485
rect 155 451 163 485
rect 110 297 163 451
rect 217 477 270 497
rect 217 443 225 477
rect 259 443 270 477
rect 217 297 270 443
rect 300 485 353 497
rect 300 451 311 485
rect 345 463 353 485
rect 1193 463 1243 497
rect 345 451 390 463
rect 300 333 390 451
rect 420 425 470 463
rect 622 425 672 463
rect 420 413 575 425
rect 420 379 431 413
rect 465 379 575 413
rect 420 333 575 379
rect 605 413 672 425
rect 605 379 616 413
rect 650 379 672 413
rect 605 333 672 379
rect 702 425 752 463
rect 908 425 958 463
rect 702 413 767 425
rect 702 379 722 413
rect 756 379 767 413
rect 702 333 767 379
rect 797 413 863 425
rect 797 379 808 413
rect 842 379 863 413
rect 797 333 863 379
rect 893 413 958 425
rect 893 379 904 413
rect 938 379 958 413
rect 893 333 958 379
rect 988 425 1038 463
rect 1098 425 1148 463
rect 988 413 1053 425
rect 988 379 1008 413
rect 1042 379 1053 413
rect 988 333 1053 379
rect 1083 413 1148 425
rect 1083 379 1094 413
rect 1128 379 1148 413
rect 1083 333 1148 379
rect 1178 413 1243 463
rect 1178 379 1189 413
rect 1223 379 1243 413
rect 1178 333 1243 379
rect 300 297 353 333
rect 1193 297 1243 333
rect 1273 477 1326 497
rect 1273 443 1284 477
rect 1318 443 1326 477
rect 1273 375 1326 443
rect 1273 341 1284 375
rect 1318 341 1326 375
rect 1273 297 1326 341
rect 1401 485 1454 497
rect 1401 451 1409 485
rect 1443 451 1454 485
rect 1401 297 1454 451
rect 1484 477 1537 497
rect 1484 443 1495 477
rect 1529 443 1537 477
rect 1484 375 1537 443
rect 1484 341 1495 375
rect 1529 341 1537 375
rect 1484 297 1537 341
<< ndiffc >>
rect 35 67 69 101
rect 121 59 155 93
rect 225 67 259 101
rect 311 59 345 93
rect 431 67 465 101
rect 616 67 650 101
rect 722 67 756 101
rect 808 67 842 101
rect 904 67 938 101
rect 1008 67 1042 101
rect 1094 67 1128 101
rect 1198 59 1232 93
rect 1284 67 1318 101
rect 1409 59 1443 93
rect 1495 67 1529 101
<< pdiffc >>
rect 35 443 69 477
rect 35 341 69 375
rect 121 451 155 485
rect 225 443 259 477
rect 311 451 345 485
rect 431 379 465 413
rect 616 379 650 413
rect 722 379 756 413
rect 808 379 842 413
rect 904 379 938 413
rect 1008 379 1042 413
rect 1094 379 1128 413
rect 1189 379 1223 413
rect 1284 443 1318 477
rect 1284 341 1318 375
rect 1409 451 1443 485
rect 1495 443 1529 477
rect 1495 341 1529 375
<< poly >>
rect 80 497 110 523
rect 270 497 300 523
rect 390 493 1178 523
rect 1243 497 1273 523
rect 1454 497 1484 523
rect 390 463 420 493
rect 672 463 702 493
rect 958 463 988 493
rect 1148 463 1178 493
rect 575 425 605 451
rect 767 425 797 451
rect 863 425 893 451
rect 1053 425 1083 451
rect 80 266 110 297
rect 75 250 129 266
rect 270 260 300 297
rect 390 287 420 333
rect 575 287 605 333
rect 672 307 702 333
rect 767 287 797 333
rect 863 287 893 333
rect 958 307 988 333
rect 390 271 444 287
rect 75 216 85 250
rect 119 216 129 250
rect 75 200 129 216
rect 252 250 318 260
rect 252 216 268 250
rect 302 216 318 250
rect 252 206 318 216
rect 390 237 400 271
rect 434 237 444 271
rect 390 221 444 237
rect 571 271 625 287
rect 571 237 581 271
rect 615 237 625 271
rect 571 221 625 237
rect 755 271 809 287
rect 755 237 765 271
rect 799 237 809 271
rect 755 221 809 237
rect 851 271 905 287
rect 851 237 861 271
rect 895 237 905 271
rect 1053 265 1083 333
rect 1148 307 1178 333
rect 851 221 905 237
rect 1025 255 1091 265
rect 1243 260 1273 297
rect 1454 266 1484 297
rect 1025 221 1041 255
rect 1075 221 1091 255
rect 80 177 110 200
rect 270 177 300 206
rect 390 193 420 221
rect 575 131 605 221
rect 767 131 797 221
rect 863 131 893 221
rect 1025 211 1091 221
rect 1225 250 1291 260
rect 1225 216 1241 250
rect 1275 216 1291 250
rect 1053 131 1083 211
rect 1225 206 1291 216
rect 1435 250 1489 266
rect 1435 216 1445 250
rect 1479 216 1489 250
rect 1243 177 1273 206
rect 1435 200 1489 216
rect 1454 177 1484 200
rect 80 21 110 47
rect 270 21 300 47
rect 390 21 420 47
rect 575 21 605 47
rect 767 21 797 47
rect 863 21 893 47
rect 1053 21 1083 47
rect 1243 21 1273 47
rect 1454 21 1484 47
<< polycont >>
rect 85 216 119 250
rect 268 216 302 250
rect 400 237 434 271
rect 581 237 615 271
rect 765 237 799 271
rect 861 237 895 271
rect 1041 221 1075 255
rect 1241 216 1275 250
rect 1445 216 1479 250
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 17 477 69 493
rect 17 443 35 477
rect 17 375 69 443
rect 121 485 155 527
rect 121 435 155 451
rect 193 477 259 493
rect 193 443 225 477
rect 17 341 35 375
rect 17 325 69 341
rect 193 425 259 443
rect 311 485 345 527
rect 311 435 345 451
rect 17 119 51 325
rect 85 250 119 266
rect 85 200 119 216
rect 193 119 227 425
rect 431 413 465 429
rect 268 379 431 391
rect 268 357 465 379
rect 616 413 650 527
rect 616 363 650 379
rect 697 413 756 429
rect 697 379 722 413
rect 697 363 756 379
rect 808 413 842 527
rect 808 363 842 379
rect 904 413 963 429
rect 938 379 963 413
rect 904 363 963 379
rect 1008 413 1042 527
rect 1008 363 1042 379
rect 1094 413 1143 429
rect 1128 379 1143 413
rect 1094 363 1143 379
rect 1189 413 1223 527
rect 1189 363 1223 379
rect 1284 477 1351 493
rect 1318 443 1351 477
rect 1284 375 1351 443
rect 1409 485 1443 527
rect 1409 435 1443 451
rect 1495 477 1547 493
rect 1529 443 1547 477
rect 268 250 302 357
rect 397 271 434 323
rect 581 271 615 323
rect 384 237 400 271
rect 434 237 450 271
rect 397 221 434 237
rect 581 221 615 237
rect 268 187 302 216
rect 697 187 731 363
rect 765 271 799 323
rect 765 221 799 237
rect 857 271 895 323
rect 857 237 861 271
rect 857 221 895 237
rect 929 255 963 363
rect 1041 255 1075 323
rect 929 221 956 255
rect 268 153 650 187
rect 718 153 731 187
rect 17 101 69 119
rect 17 67 35 101
rect 17 51 69 67
rect 121 93 155 109
rect 121 17 155 59
rect 193 101 259 119
rect 193 67 225 101
rect 193 51 259 67
rect 311 93 345 109
rect 311 17 345 59
rect 431 51 465 67
rect 616 101 650 153
rect 616 51 650 67
rect 697 117 731 153
rect 929 117 963 221
rect 1041 205 1075 221
rect 1109 255 1143 363
rect 1318 341 1351 375
rect 1284 325 1351 341
rect 1495 375 1547 443
rect 1529 341 1547 375
rect 1495 325 1547 341
rect 1241 255 1275 266
rect 1109 250 1275 255
rect 1109 221 1241 250
rect 1109 117 1143 221
rect 1241 200 1275 216
rect 1309 119 1351 325
rect 1445 250 1479 266
rect 1445 200 1479 216
rect 1513 119 1547 325
rect 697 101 756 117
rect 697 67 722 101
rect 697 51 756 67
rect 808 51 842 67
rect 904 101 963 117
rect 938 67 963 101
rect 904 51 963 67
rect 1008 51 1042 67
rect 1094 101 1143 117
rect 1128 67 1143 101
rect 1094 51 1143 67
rect 1198 93 1232 109
rect 1198 17 1232 59
rect 1284 101 1351 119
rect 1318 67 1351 101
rect 1284 51 1351 67
rect 1409 93 1443 109
rect 1409 17 1443 59
rect 1495 101 1547 119
rect 1529 67 1547 101
rect 1495 51 1547 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 85 216 119 250
rect 956 221 990 255
rect 684 153 718 187
rect 431 101 465 117
rect 431 83 465 101
rect 1445 216 1479 250
rect 808 101 842 117
rect 808 83 842 101
rect 1008 101 1042 117
rect 1008 83 1042 101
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
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
<< metal1 >>
rect 0 561 1564 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 0 496 1564 527
rect 79 250 125 262
rect 79 216 85 250
rect 119 216 125 250
rect 79 184 125 216
rect 950 255 996 267
rect 950 221 956 255
rect 990 221 996 255
rect 672 187 730 193
rect 672 184 684 187
rect 79 156 684 184
rect 672 153 684 156
rect 718 153 730 187
rect 950 184 996 221
rect 1439 250 1485 262
rect 1439 216 1445 250
rect 1479 216 1485 250
rect 1439 184 1485 216
rect 950 156 1485 184
rect 672 147 730 153
rect 419 117 477 123
rect 419 83 431 117
rect 465 105 477 117
rect 796 117 854 123
rect 796 105 808 117
rect 465 83 808 105
rect 842 105 854 117
rect 996 117 1054 123
rect 996 105 1008 117
rect 842 83 1008 105
rect 1042 83 1054 117
rect 419 77 1054 83
rect 0 17 1564 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< labels >>
rlabel locali 765 289 799 323 0 A0
port 1 nsew signal input
rlabel locali 581 289 615 323 0 A1
port 2 nsew signal input
rlabel locali 1041 289 1075 323 0 A2
port 3 nsew signal input
rlabel locali 857 289 891 323 0 A3
port 4 nsew signal input
rlabel locali 397 289 431 323 0 B
port 5 nsew signal input
rlabel metal1 29 -17 63 17 0 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell 121 -17 155 17 0 VNB
port 7 nsew ground bidirectional
rlabel nwell 121 527 155 561 0 VPB
port 8 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 9 nsew power bidirectional abutment
rlabel locali 29 425 63 459 0 X0
port 10 nsew signal output
rlabel locali 213 425 247 459 0 X1
port 11 nsew signal output
rlabel locali 1317 425 1351 459 0 X2
port 12 nsew signal output
rlabel locali 1501 425 1535 459 0 X3
port 13 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
string MASKHINTS_STDCELL 0 0 1564 544
<< end >>
