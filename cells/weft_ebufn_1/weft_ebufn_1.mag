magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 14 -17 630 203
<< scnmos >>
rect 83 47 113 131
rect 241 47 271 177
rect 313 47 343 177
rect 530 47 560 131
<< scpmoshvt >>
rect 83 413 113 497
rect 241 309 271 497
rect 313 309 343 497
rect 530 413 560 497
<< ndiff >>
rect 188 163 241 177
rect 188 131 196 163
rect 30 106 83 131
rect 30 72 38 106
rect 72 72 83 106
rect 30 47 83 72
rect 113 129 196 131
rect 230 129 241 163
rect 113 95 241 129
rect 113 61 196 95
rect 230 61 241 95
rect 113 47 241 61
rect 271 47 313 177
rect 343 169 400 177
rect 343 135 354 169
rect 388 135 400 169
rect 343 101 400 135
rect 343 67 354 101
rect 388 67 400 101
rect 343 47 400 67
rect 454 106 530 131
rect 454 72 462 106
rect 496 72 530 106
rect 454 47 530 72
rect 560 106 613 131
rect 560 72 571 106
rect 605 72 613 106
rect 560 47 613 72
<< pdiff >>
rect 30 472 83 497
rect 30 438 38 472
rect 72 438 83 472
rect 30 413 83 438
rect 113 454 241 497
rect 113 420 196 454
rect 230 420 241 454
rect 113 413 241 420
rect 188 386 241 413
rect 188 352 196 386
rect 230 352 241 386
rect 188 309 241 352
rect 271 309 313 497
rect 343 454 400 497
rect 343 420 354 454
rect 388 420 400 454
rect 343 386 400 420
rect 454 472 530 497
rect 454 438 462 472
rect 496 438 530 472
rect 454 413 530 438
rect 560 472 613 497
rect 560 438 571 472
rect 605 438 613 472
rect 560 413 613 438
rect 343 352 354 386
rect 388 352 400 386
rect 343 309 400 352
<< ndiffc >>
rect 38 72 72 106
rect 196 129 230 163
rect 196 61 230 95
rect 354 135 388 169
rect 354 67 388 101
rect 462 72 496 106
rect 571 72 605 106
<< pdiffc >>
rect 38 438 72 472
rect 196 420 230 454
rect 196 352 230 386
rect 354 420 388 454
rect 462 438 496 472
rect 571 438 605 472
rect 354 352 388 386
<< poly >>
rect 83 497 113 523
rect 241 497 271 523
rect 313 497 343 523
rect 530 497 560 523
rect 83 354 113 413
rect 83 338 150 354
rect 83 304 106 338
rect 140 304 150 338
rect 530 354 560 413
rect 520 338 574 354
rect 83 288 150 304
rect 83 131 113 288
rect 241 270 271 309
rect 217 254 271 270
rect 313 294 343 309
rect 520 304 530 338
rect 564 304 574 338
rect 520 294 574 304
rect 313 288 574 294
rect 313 264 560 288
rect 217 220 227 254
rect 261 220 271 254
rect 217 204 271 220
rect 241 177 271 204
rect 313 212 488 222
rect 313 192 438 212
rect 313 177 343 192
rect 422 178 438 192
rect 472 178 488 212
rect 422 168 488 178
rect 530 131 560 264
rect 83 21 113 47
rect 241 21 271 47
rect 313 21 343 47
rect 530 21 560 47
<< polycont >>
rect 106 304 140 338
rect 530 304 564 338
rect 227 220 261 254
rect 438 178 472 212
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 38 472 72 488
rect 38 254 72 438
rect 196 454 230 527
rect 462 472 496 488
rect 196 386 230 420
rect 106 338 140 354
rect 196 336 230 352
rect 354 454 388 470
rect 354 386 388 420
rect 106 288 140 304
rect 38 220 227 254
rect 261 220 277 254
rect 38 106 72 220
rect 38 56 72 72
rect 196 163 230 179
rect 196 95 230 129
rect 196 17 230 61
rect 354 169 388 352
rect 462 228 496 438
rect 571 472 605 527
rect 571 422 605 438
rect 530 338 564 354
rect 530 288 564 304
rect 438 212 496 228
rect 472 178 496 212
rect 438 162 496 178
rect 354 101 388 135
rect 354 51 388 67
rect 462 106 496 162
rect 462 56 496 72
rect 571 106 605 122
rect 571 17 605 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
rlabel locali 106 288 140 354 0 A
port 1 nsew signal input
rlabel locali 530 288 564 354 0 TE_B
port 2 nsew signal input
rlabel locali 354 200 388 280 0 Z
port 3 nsew signal output
rlabel metal1 0 496 644 592 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 0 -48 644 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell 29 527 63 561 0 VPB
port 6 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 388 644 582 163 284 425 388
<< end >>
