* ==============================================================================
* ctle_stage.sp   Source-degenerated CML equaliser stage
* ==============================================================================
.subckt ctle_stage inp inn outp outn long nbias vdd vss

* ------------------------------------------------------------------------------
* Loads and input pair
* ------------------------------------------------------------------------------
rloadp   vdd    outn   {150*res_scale}                  $ 0.13 V common-mode drop
rloadn   vdd    outp   {150*res_scale}                  $ 0.13 V common-mode drop
Ninp     outn   inp    srcp   vss  nmos_slvt nfin=384 l=20n $ 2.2 uA a fin, near weak inversion
Ninn     outp   inn    srcn   vss  nmos_slvt nfin=384 l=20n $ 2.2 uA a fin, near weak inversion

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
Ntailp   srcp   nbias  vss    vss  nmos_lvt  nfin=84  l=20n $ 84x the 10 uA bias diode
Ntailn   srcn   nbias  vss    vss  nmos_lvt  nfin=84  l=20n $ 84x the 10 uA bias diode

* ------------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------------
* The zero's capacitor is the gate of an NMOS held in inversion by vdd, not a
* kit capacitor. Its oxide spread (about -15% at ss, +20% at ff) offsets that
* of rdegen, so the boost no longer follows cap_scale.
rdegen   srcp   srcn   {285*res_scale}                  $ about 10 dB of DC gain reduction
Ncdegp   bleedp vdd    srcp   vss  nmos_lvt  nfin=24000 l=20n $ second-stage zero near 1.5 GHz
Ncdegn   bleedn vdd    srcn   vss  nmos_lvt  nfin=24000 l=20n $ second-stage zero near 1.5 GHz

* In the first stage these capacitors see only the pair's Vgs and sit near
* threshold (about 240 fF against 720 fF in the second stage at tt), so the
* second stage gives most of the boost.

* Each capacitor's channel carries a small bleed, because MOS capacitors with
* source and drain tied leave the operating point singular.
rbleedp  vdd    bleedp {100k*res_scale}                 $ 3 uA, under 0.5% of the tail
rbleedn  vdd    bleedn {100k*res_scale}                 $ 3 uA, under 0.5% of the tail

* Short mode shorts the degeneration, so the stage is flat at its full gain.
Nshort   srcp   longb  srcn   vss  nmos_slvt nfin=256 l=20n $ on-resistance well below 2/gm
Nplongb  longb  long   vdd    vdd  pmos_lvt  nfin=2   l=20n $ static inverter
Nlongb   longb  long   vss    vss  nmos_lvt  nfin=2   l=20n $ static inverter

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_srcp   srcp   vss    {wire_cap}
cw_srcn   srcn   vss    {wire_cap}
cw_longb  longb  vss    {wire_cap}
cw_bleedp bleedp vss    {wire_cap}
cw_bleedn bleedn vss    {wire_cap}
.ends
