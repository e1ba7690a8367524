magic
tech sky130A
magscale 1 2
timestamp 1797446166
<< checkpaint >>
rect -1260 1842 2732 1852
rect -1298 -999 2770 1842
rect -1260 -1308 2732 -999
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 201
<< nmos >>
rect 80 47 110 177
rect 195 47 225 131
rect 267 47 297 131
rect 363 47 393 131
rect 449 47 479 131
rect 535 47 565 131
rect 725 47 755 131
rect 811 47 841 131
rect 905 47 935 131
rect 991 47 1021 131
rect 1077 47 1107 131
rect 1171 47 1201 131
rect 1267 47 1297 131
rect 1362 47 1392 177
<< pmoshvt >>
rect 80 297 110 497
rect 195 405 225 497
rect 267 405 297 497
rect 363 405 393 497
rect 449 405 479 497
rect 535 405 565 497
rect 725 405 755 497
rect 811 405 841 497
rect 905 405 935 497
rect 991 405 1021 497
rect 1077 405 1107 497
rect 1171 405 1201 497
rect 1267 405 1297 497
rect 1362 297 1392 497
<< ndiff >>
rect 27 161 80 177
rect 27 127 35 161
rect 69 127 80 161
rect 27 93 80 127
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 131 160 177
rect 1312 131 1362 177
rect 110 89 195 131
rect 110 55 121 89
rect 155 55 195 89
rect 110 47 195 55
rect 225 47 267 131
rect 297 101 363 131
rect 297 67 313 101
rect 347 67 363 101
rect 297 47 363 67
rect 393 101 449 131
rect 393 67 404 101
rect 438 67 449 101
rect 393 47 449 67
rect 479 89 535 131
rect 479 55 490 89
rect 524 55 535 89
rect 479 47 535 55
rect 565 101 618 131
rect 565 67 576 101
rect 610 67 618 101
rect 565 47 618 67
rect 672 93 725 131
rect 672 59 680 93
rect 714 59 725 93
rect 672 47 725 59
rect 755 101 811 131
rect 755 67 766 101
rect 800 67 811 101
rect 755 47 811 67
rect 841 89 905 131
rect 841 55 856 89
rect 890 55 905 89
rect 841 47 905 55
rect 935 101 991 131
rect 935 67 946 101
rect 980 67 991 101
rect 935 47 991 67
rect 1021 101 1077 131
rect 1021 67 1032 101
rect 1066 67 1077 101
rect 1021 47 1077 67
rect 1107 47 1171 131
rect 1201 47 1267 131
rect 1297 89 1362 131
rect 1297 55 1308 89
rect 1342 55 1362 89
rect 1297 47 1362 55
rect 1392 117 1445 177
rect 1392 83 1403 117
rect 1437 83 1445 117
rect 1392 47 1445 83
<< pdiff >>
rect 27 479 80 497
rect 27 445 35 479
rect 69 445 80 479
rect 27 411 80 445
rect 27 377 35 411
rect 69 377 80 411
rect 27 297 80 377
rect 110 489 195 497
rect 110 455 121 489
rect 155 455 195 489
rect 110 405 195 455
rect 225 405 267 497
rect 297 475 363 497
rect 297 441 313 475
rect 347 441 363 475
rect 297 405 363 441
rect 393 475 449 497
rect 393 441 404 475
rect 438 441 449 475
rect 393 405 449 441
rect 479 489 535 497
rect 479 455 490 489
rect 524 455 535 489
rect 479 405 535 455
rect 565 475 618 497
rect 565 441 576 475
rect 610 441 618 475
rect 565 405 618 441
rect 672 485 725 497
rect 672 451 680 485
rect 714 451 725 485
rect 672 405 725 451
rect 755 475 811 497
rect 755 441 766 475
rect 800 441 811 475
rect 755 405 811 441
rect 841 489 905 497
rect 841 455 856 489
rect 890 455 905 489
rect 841 405 905 455
rect 935 475 991 497
rect 935 441 946 475
rect 980 441 991 475
rect 935 405 991 441
rect 1021 475 1077 497
rect 1021 441 1032 475
rect 1066 441 1077 475
rect 1021 405 1077 441
rect 1107 405 1171 497
rect 1201 405 1267 497
rect 1297 489 1362 497
rect 1297 455 1308 489
rect 1342 455 1362 489
rect 1297 405 1362 455
rect 110 297 160 405
rect 1312 297 1362 405
rect 1392 479 1445 497
rect 1392 445 1403 479
rect 1437 445 1445 479
rect 1392 411 1445 445
rect 1392 377 1403 411
rect 1437 377 1445 411
rect 1392 343 1445 377
rect 1392 309 1403 343
rect 1437 309 1445 343
rect 1392 297 1445 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 121 55 155 89
rect 313 67 347 101
rect 404 67 438 101
rect 490 55 524 89
rect 576 67 610 101
rect 680 59 714 93
rect 766 67 800 101
rect 856 55 890 89
rect 946 67 980 101
rect 1032 67 1066 101
rect 1308 55 1342 89
rect 1403 83 1437 117
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 121 455 155 489
rect 313 441 347 475
rect 404 441 438 475
rect 490 455 524 489
rect 576 441 610 475
rect 680 451 714 485
rect 766 441 800 475
rect 856 455 890 489
rect 946 441 980 475
rect 1032 441 1066 475
rect 1308 455 1342 489
rect 1403 445 1437 479
rect 1403 377 1437 411
rect 1403 309 1437 343
<< poly >>
rect 80 497 110 523
rect 195 497 225 523
rect 267 497 297 523
rect 363 497 393 523
rect 449 497 479 523
rect 535 497 565 523
rect 725 497 755 523
rect 811 497 841 523
rect 905 497 935 523
rect 991 497 1021 523
rect 1077 497 1107 523
rect 1171 497 1201 523
rect 1267 497 1297 523
rect 1362 497 1392 523
rect 80 265 110 297
rect 195 265 225 405
rect 75 249 129 265
rect 75 215 85 249
rect 119 215 129 249
rect 75 199 129 215
rect 171 249 225 265
rect 171 215 181 249
rect 215 215 225 249
rect 171 199 225 215
rect 80 177 110 199
rect 195 131 225 199
rect 267 339 297 405
rect 267 323 321 339
rect 267 289 277 323
rect 311 289 321 323
rect 267 273 321 289
rect 267 131 297 273
rect 363 219 393 405
rect 449 339 479 405
rect 535 374 565 405
rect 535 358 589 374
rect 437 323 491 339
rect 437 289 447 323
rect 481 289 491 323
rect 437 273 491 289
rect 535 324 545 358
rect 579 324 589 358
rect 535 308 589 324
rect 351 203 405 219
rect 351 169 361 203
rect 395 169 405 203
rect 351 153 405 169
rect 363 131 393 153
rect 449 131 479 273
rect 535 131 565 308
rect 725 219 755 405
rect 811 265 841 405
rect 905 374 935 405
rect 883 358 937 374
rect 883 324 893 358
rect 927 324 937 358
rect 991 339 1021 405
rect 883 308 937 324
rect 979 323 1033 339
rect 701 203 755 219
rect 797 255 863 265
rect 797 221 813 255
rect 847 221 863 255
rect 797 211 863 221
rect 701 169 711 203
rect 745 169 755 203
rect 701 153 755 169
rect 725 131 755 153
rect 811 131 841 211
rect 905 131 935 308
rect 979 289 989 323
rect 1023 289 1033 323
rect 979 273 1033 289
rect 991 131 1021 273
rect 1077 271 1107 405
rect 1171 374 1201 405
rect 1171 358 1225 374
rect 1171 324 1181 358
rect 1215 324 1225 358
rect 1171 308 1225 324
rect 1075 255 1129 271
rect 1075 221 1085 255
rect 1119 221 1129 255
rect 1075 205 1129 221
rect 1077 131 1107 205
rect 1171 131 1201 308
rect 1267 265 1297 405
rect 1362 265 1392 297
rect 1247 249 1301 265
rect 1247 215 1257 249
rect 1291 215 1301 249
rect 1247 199 1301 215
rect 1343 249 1397 265
rect 1343 215 1353 249
rect 1387 215 1397 249
rect 1343 199 1397 215
rect 1267 131 1297 199
rect 1362 177 1392 199
rect 80 21 110 47
rect 195 21 225 47
rect 267 21 297 47
rect 363 21 393 47
rect 449 21 479 47
rect 535 21 565 47
rect 725 21 755 47
rect 811 21 841 47
rect 905 21 935 47
rect 991 21 1021 47
rect 1077 21 1107 47
rect 1171 21 1201 47
rect 1267 21 1297 47
rect 1362 21 1392 47
<< polycont >>
rect 85 215 119 249
rect 181 215 215 249
rect 277 289 311 323
rect 447 289 481 323
rect 545 324 579 358
rect 361 169 395 203
rect 893 324 927 358
rect 813 221 847 255
rect 711 169 745 203
rect 989 289 1023 323
rect 1181 324 1215 358
rect 1085 221 1119 255
rect 1257 215 1291 249
rect 1353 215 1387 249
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
rect 1443 527 1472 561
rect 121 489 155 527
rect 17 445 35 479
rect 69 445 85 479
rect 17 411 85 445
rect 121 439 155 455
rect 313 475 347 491
rect 313 425 347 427
rect 404 475 438 491
rect 490 489 524 527
rect 490 439 524 455
rect 576 475 610 491
rect 404 425 438 427
rect 680 485 714 527
rect 680 435 714 451
rect 766 475 800 491
rect 576 425 610 427
rect 856 489 890 527
rect 856 439 890 455
rect 946 475 980 491
rect 766 425 800 427
rect 946 425 980 427
rect 1032 475 1156 491
rect 1066 461 1156 475
rect 1066 441 1122 461
rect 1032 427 1122 441
rect 1308 489 1342 527
rect 1308 439 1342 455
rect 1387 445 1403 479
rect 1437 445 1455 479
rect 1032 425 1156 427
rect 17 377 35 411
rect 69 377 85 411
rect 1387 411 1455 445
rect 17 357 85 377
rect 181 358 1215 391
rect 181 357 545 358
rect 17 161 51 357
rect 85 249 119 261
rect 85 199 119 215
rect 181 249 215 357
rect 579 357 893 358
rect 261 289 277 323
rect 311 289 447 323
rect 481 289 497 323
rect 545 308 579 324
rect 927 357 1181 358
rect 627 289 847 323
rect 893 308 927 324
rect 973 289 989 323
rect 1023 289 1039 323
rect 1181 308 1215 324
rect 1387 377 1403 411
rect 1437 377 1455 411
rect 1387 343 1455 377
rect 1387 309 1403 343
rect 1437 309 1455 343
rect 447 255 481 289
rect 627 255 661 289
rect 813 255 847 289
rect 447 221 661 255
rect 797 221 813 255
rect 847 221 1085 255
rect 1119 221 1135 255
rect 1257 249 1291 265
rect 181 199 215 215
rect 361 203 395 219
rect 711 203 745 219
rect 395 169 711 187
rect 1257 187 1291 215
rect 1353 249 1387 265
rect 1353 199 1387 215
rect 745 169 1291 187
rect 17 127 35 161
rect 69 127 85 161
rect 361 153 1291 169
rect 1421 165 1455 309
rect 17 93 85 127
rect 1403 117 1455 165
rect 17 59 35 93
rect 69 59 85 93
rect 121 89 155 105
rect 121 17 155 55
rect 313 51 347 67
rect 404 51 438 67
rect 490 89 524 105
rect 490 17 524 55
rect 576 51 610 67
rect 680 93 714 109
rect 680 17 714 59
rect 766 51 800 67
rect 856 89 890 105
rect 856 17 890 55
rect 946 51 980 67
rect 1032 101 1122 117
rect 1066 83 1122 101
rect 1066 67 1156 83
rect 1032 51 1156 67
rect 1308 89 1342 105
rect 1437 83 1455 117
rect 1403 67 1455 83
rect 1308 17 1342 55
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
rect 1443 -17 1472 17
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
rect 313 441 347 461
rect 313 427 347 441
rect 404 441 438 461
rect 404 427 438 441
rect 576 441 610 461
rect 576 427 610 441
rect 766 441 800 461
rect 766 427 800 441
rect 946 441 980 461
rect 946 427 980 441
rect 1122 427 1156 461
rect 85 261 119 295
rect 989 289 1023 323
rect 1353 215 1387 249
rect 313 101 347 117
rect 313 83 347 101
rect 404 101 438 117
rect 404 83 438 101
rect 576 101 610 117
rect 576 83 610 101
rect 766 101 800 117
rect 766 83 800 101
rect 946 101 980 117
rect 946 83 980 101
rect 1122 83 1156 117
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
<< metal1 >>
rect 0 561 1472 592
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
rect 1443 527 1472 561
rect 0 496 1472 527
rect 301 461 359 467
rect 301 427 313 461
rect 347 427 359 461
rect 301 421 359 427
rect 392 461 622 467
rect 392 427 404 461
rect 438 439 576 461
rect 438 427 450 439
rect 392 421 450 427
rect 564 427 576 439
rect 610 427 622 461
rect 564 421 622 427
rect 754 461 992 467
rect 754 427 766 461
rect 800 439 946 461
rect 800 427 812 439
rect 754 421 812 427
rect 934 427 946 439
rect 980 427 992 461
rect 934 421 992 427
rect 1110 461 1168 467
rect 1110 427 1122 461
rect 1156 427 1168 461
rect 73 295 131 301
rect 307 295 353 421
rect 977 323 1035 329
rect 977 320 989 323
rect 73 261 85 295
rect 119 261 353 295
rect 73 255 131 261
rect 307 252 353 261
rect 912 292 989 320
rect 912 252 940 292
rect 977 289 989 292
rect 1023 289 1035 323
rect 977 283 1035 289
rect 1110 320 1168 427
rect 1110 292 1399 320
rect 307 224 940 252
rect 307 123 353 224
rect 301 117 359 123
rect 301 83 313 117
rect 347 83 359 117
rect 301 77 359 83
rect 392 117 450 123
rect 392 83 404 117
rect 438 105 450 117
rect 564 117 622 123
rect 564 105 576 117
rect 438 83 576 105
rect 610 83 622 117
rect 392 77 622 83
rect 754 117 812 123
rect 754 83 766 117
rect 800 105 812 117
rect 934 117 992 123
rect 934 105 946 117
rect 800 83 946 105
rect 980 83 992 117
rect 754 77 992 83
rect 1110 117 1168 292
rect 1341 249 1399 292
rect 1341 215 1353 249
rect 1387 215 1399 249
rect 1341 209 1399 215
rect 1110 83 1122 117
rect 1156 83 1168 117
rect 1110 77 1168 83
rect 0 17 1472 48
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
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
rlabel locali 673 289 707 323 0 A
port 1 nsew signal input
rlabel locali 673 357 707 391 0 B
port 2 nsew signal input
rlabel locali 673 153 707 187 0 CIN
port 3 nsew signal input
rlabel metal1 29 -17 63 17 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 121 -17 155 17 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 121 527 155 561 0 VPB
port 6 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 29 85 63 119 0 COUT
port 8 nsew signal output
rlabel locali 1409 425 1443 459 0 SUM
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_STDCELL 0 0 1472 544
<< end >>
