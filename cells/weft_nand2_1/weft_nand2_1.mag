magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 14 -17 262 203
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
<< scpmoshvt >>
rect 80 297 110 467
rect 166 297 196 467
<< ndiff >>
rect 27 163 80 177
rect 27 129 35 163
rect 69 129 80 163
rect 27 95 80 129
rect 27 61 35 95
rect 69 61 80 95
rect 27 47 80 61
rect 110 47 166 177
rect 196 163 249 177
rect 196 129 207 163
rect 241 129 249 163
rect 196 95 249 129
rect 196 61 207 95
rect 241 61 249 95
rect 196 47 249 61
<< pdiff >>
rect 27 433 80 467
rect 27 399 35 433
rect 69 399 80 433
rect 27 365 80 399
rect 27 331 35 365
rect 69 331 80 365
rect 27 297 80 331
rect 110 433 166 467
rect 110 399 121 433
rect 155 399 166 433
rect 110 365 166 399
rect 110 331 121 365
rect 155 331 166 365
rect 110 297 166 331
rect 196 433 249 467
rect 196 399 207 433
rect 241 399 249 433
rect 196 365 249 399
rect 196 331 207 365
rect 241 331 249 365
rect 196 297 249 331
<< ndiffc >>
rect 35 129 69 163
rect 35 61 69 95
rect 207 129 241 163
rect 207 61 241 95
<< pdiffc >>
rect 35 399 69 433
rect 35 331 69 365
rect 121 399 155 433
rect 121 331 155 365
rect 207 399 241 433
rect 207 331 241 365
<< poly >>
rect 80 467 110 493
rect 166 467 196 493
rect 80 265 110 297
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 80 177 110 199
rect 166 265 196 297
rect 166 249 251 265
rect 166 215 207 249
rect 241 215 251 249
rect 166 199 251 215
rect 166 177 196 199
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 35 215 69 249
rect 207 215 241 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 433 69 527
rect 35 365 69 399
rect 35 315 69 331
rect 121 433 155 449
rect 121 365 155 399
rect 19 215 35 249
rect 69 215 85 249
rect 121 181 155 331
rect 207 433 241 527
rect 207 365 241 399
rect 207 315 241 331
rect 191 215 207 249
rect 241 215 257 249
rect 35 163 69 179
rect 121 163 257 181
rect 121 147 207 163
rect 35 95 69 129
rect 191 129 207 147
rect 241 129 257 163
rect 191 95 257 129
rect 191 61 207 95
rect 241 61 257 95
rect 35 17 69 61
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali 19 215 85 249 0 A
port 1 nsew signal input
rlabel locali 191 215 257 249 0 B
port 2 nsew signal input
rlabel locali 121 147 155 181 0 Y
port 3 nsew signal output
rlabel metal1 0 496 276 592 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 0 -48 276 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell 29 527 63 561 0 VPB
port 6 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
