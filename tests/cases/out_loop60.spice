* out_loop60.spice  Output mirror stand-in, 60 degrees of loop margin
* ============================================================================
* A gain of 1000 with its pole at 3548.61 Hz drives DRV through 10 kOhm into
* 3 pF at G, the second pole. D takes 150 uA from Y at 1.08 V.

.subckt acm_out VDD VSS X D DRV G BN PD
rx    VDD  X    100k
vy    Y    VSS  1.08
isrc  Y    D    150u
cg    G    VDD  3p
vset  set  VSS  0.6
eamp  amp  VSS  set G 1000
rpole amp  pole 1k
cpole pole VSS  44.850n
eout  buf  VSS  pole VSS 1
rout  buf  DRV  10k
.ends acm_out
