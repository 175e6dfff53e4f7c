* ==============================================================================
* bias.sp   Bias references for the CTLE, LA and ring DAC
* ==============================================================================
.subckt bias ibias en nbias_ctle nbias_la nref vdd vss

* ------------------------------------------------------------------------------
* Input split
* ------------------------------------------------------------------------------
* Both diodes run at 10 uA a fin, so their drains sit at the same voltage and
* the 4:1 conductances split the 50 uA into exactly 40 and 10 uA at every
* corner. The ring DAC reference then carries no mirror error.
rsplitref    ibias       nref        {2.5k*res_scale}         $ 40 uA branch
rsplitmaster ibias       master      {10k*res_scale}          $ 10 uA branch
Nnref        nref        nref        vss    vss  nmos_lvt  nfin=4  l=20n $ ring DAC reference, 40 uA
Nmaster      master      master      vss    vss  nmos_lvt  nfin=1  l=20n $ 10 uA, the tails mirror this

* ------------------------------------------------------------------------------
* CTLE and LA tail gates, switched by en
* ------------------------------------------------------------------------------
Nctleon      master      en          nbias_ctle vss  nmos_lvt  nfin=2  l=20n $ pass gate, gate load only
Npctleon     master      enb         nbias_ctle vdd  pmos_lvt  nfin=2  l=20n $ pass gate, gate load only
Nctleoff     nbias_ctle  enb         vss    vss  nmos_lvt  nfin=2  l=20n $ starves the tails when off

Nlaon        master      en          nbias_la   vss  nmos_lvt  nfin=2  l=20n $ pass gate, gate load only
Nplaon       master      enb         nbias_la   vdd  pmos_lvt  nfin=2  l=20n $ pass gate, gate load only
Nlaoff       nbias_la    enb         vss    vss  nmos_lvt  nfin=2  l=20n $ starves the tails when off

Npinv        enb         en          vdd    vdd  pmos_lvt  nfin=2  l=20n $ static inverter
Ninv         enb         en          vss    vss  nmos_lvt  nfin=2  l=20n $ static inverter

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_master    master      vss         {wire_cap}
cw_enb       enb         vss         {wire_cap}
.ends
