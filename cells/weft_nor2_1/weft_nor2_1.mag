magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 14 -17 262 203
<< scnmos >>
rect 80 47 110 157
rect 166 47 196 157
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiff >>
rect 27 119 80 157
rect 27 85 35 119
rect 69 85 80 119
rect 27 47 80 85
rect 110 119 166 157
rect 110 85 121 119
rect 155 85 166 119
rect 110 47 166 85
rect 196 119 249 157
rect 196 85 207 119
rect 241 85 249 119
rect 196 47 249 85
<< pdiff >>
rect 27 482 80 497
rect 27 448 35 482
rect 69 448 80 482
rect 27 414 80 448
rect 27 380 35 414
rect 69 380 80 414
rect 27 346 80 380
rect 27 312 35 346
rect 69 312 80 346
rect 27 297 80 312
rect 110 297 166 497
rect 196 482 249 497
rect 196 448 207 482
rect 241 448 249 482
rect 196 414 249 448
rect 196 380 207 414
rect 241 380 249 414
rect 196 346 249 380
rect 196 312 207 346
rect 241 312 249 346
rect 196 297 249 312
<< ndiffc >>
rect 35 85 69 119
rect 121 85 155 119
rect 207 85 241 119
<< pdiffc >>
rect 35 448 69 482
rect 35 380 69 414
rect 35 312 69 346
rect 207 448 241 482
rect 207 380 241 414
rect 207 312 241 346
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 297
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 80 157 110 199
rect 166 265 196 297
rect 166 249 251 265
rect 166 215 207 249
rect 241 215 251 249
rect 166 199 251 215
rect 166 157 196 199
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
rect 35 482 69 527
rect 35 414 69 448
rect 35 346 69 380
rect 191 448 207 482
rect 241 448 257 482
rect 191 414 257 448
rect 191 380 207 414
rect 241 380 257 414
rect 191 346 257 380
rect 191 317 207 346
rect 35 296 69 312
rect 121 312 207 317
rect 241 312 257 346
rect 121 283 257 312
rect 19 215 35 249
rect 69 215 85 249
rect 35 119 69 135
rect 35 17 69 85
rect 121 119 155 283
rect 191 215 207 249
rect 241 215 257 249
rect 121 69 155 85
rect 207 119 241 135
rect 207 17 241 85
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
rlabel locali 121 283 155 317 0 Y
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
