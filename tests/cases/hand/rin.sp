* otra rin bench: open-loop input resistance
* ==============================================================================
* rin.sp               input impedance of INP and INN
* ==============================================================================
* Each input is driven on its own amplifier, with the servo of the dc bench
* holding OUT at VREF. The figure is |Z|, which is not below Re(Z).

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ibp   0     ibiasp 40u
ibn   0     ibiasn 40u

* current into INP
xp    inpp  innp  outp  vref ibiasp vdd 0 otra
rlp   outp  vref  10k
clp   outp  0     1p
gsp   0     svp   outp vref 1
rsp   svp   0     1e9
csp   svp   0     1
gfp   0     innp  svp  0    1e-9
iinp  0     inpp  dc 0 ac 1

* current into INN
xn    inpn  innn  outn  vref ibiasn vdd 0 otra
rln   outn  vref  10k
cln   outn  0     1p
gsn   0     svn   outn vref 1
rsn   svn   0     1e9
csn   svn   0     1
gfn   0     innn  svn  0    1e-9
iinn  0     innn  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let restp = v(outp) - v(vref)
let restn = v(outn) - v(vref)
wrdata rin_op.dat restp restn

ac dec 40 100k 10meg
let zinp = mag(v(inpp))
let zinn = mag(v(innn))
wrdata rin.dat zinp zinn
.endc

.end
