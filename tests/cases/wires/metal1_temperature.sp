* Metal1 wire resistance against temperature
* A 100 um by 0.14 um met1 wire of the kit's own resistor model, at the
* temperatures of the corner names. Run from the repository root with
* tests/cases/wires/run.sh, which adds the model section of Ktt.
.param vdd=1.8
rwire a 0 sky130_fd_pr__res_generic_m1 w=0.14 l=100
vsense a 0 1
.control
foreach celsius -40 27 42.4 125
  set temp = $celsius
  option temp = $celsius
  op
  let ohms = -1 / i(vsense)
  echo "@R $celsius $&ohms"
end
quit
.endc
.end
