* Resistor models with made-up temperature coefficients
* The layout of the kit's models_resistors.spice, with tc2 far from tc1
* so that an exchanged pair or a wrong tref shows.
.param tc1_li = 6.0e-4
.param tc2_li = -4.0e-7
.param tc1_m1 = 3.0e-3 tc2_m1 = 1.0e-5
.param
+ tc1_m2 = 3.2e-3
+ tc2_m2 = -2.0e-6
.param tc1_contact = 1.0e-3
.param tc2_contact = -5.0e-6

.model sky130_fd_pr__res_generic_l1 r tc1 = {tc1_li} tc2 = {tc2_li} rsh = 12.3 tref = 30
.model sky130_fd_pr__res_generic_m1 r tc1 = {tc1_m1} tc2 = {tc2_m1} rsh = 0.125 tref = 30
.model sky130_fd_pr__res_generic_m2 r tc1 = {tc1_m2} tc2 = {tc2_m2} rsh = 0.125 tref = 30
.model sky130_fd_pr__res_generic_m3 r tc1 = 3.4e-3 tc2 = -7.0e-7 rsh = 0.047 tref = 30
.model sky130_fd_pr__res_generic_m4 r tc1 = 3.4e-3 tc2 = -7.0e-7 rsh = 0.047 tref = 30
.model sky130_fd_pr__res_generic_m5 r tc1 = 3.5e-3 tc2 = -7.5e-7 rsh = 0.029 tref = 30
.model mrcl1 r tc1 = {tc1_contact} tc2 = {tc2_contact} res = 10 tref = 25
.model mrcvia r tc1 = {tc1_contact} tc2 = {tc2_contact} res = 4.5 tref = 30
.model mrcvia2 r tc1 = 2.4e-3 tc2 = -1.0e-5 res = 3.41 tref = 30
.model mrcvia3 r tc1 = 2.4e-3 tc2 = -1.0e-5 res = 3.41 tref = 30
.model mrcvia4 r tc1 = 1.8e-3 tc2 = -1.6e-7 res = 0.38 tref = 30
