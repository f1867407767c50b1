* ==============================================================================
* pump.sp    Current-steering charge pump with Rp and Cp2
* ==============================================================================
* Junctions: ng=1 as=ad=w*0.34u, ps=pd=2*(w+0.34u); ng>1 per finger times ng,
* so as=ad=w*0.34u, ps=pd=2*(w+ng*0.34u) with w the total width.
* Wire load: every internal net carries Cw_<net> <net> vss 1f (local route).

.subckt pump up upb dn dnb isel0 isel1 isel2 iref vbp vp vdd vss

* ------------------------------------------------------------------------------
* Current setting decode
* ------------------------------------------------------------------------------
XMIN0    selb0   isel0   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ min inverter
XMIP0    selb0   isel0   vdd     vdd  sg13_lv_pmos  w=1u l=0.13u           as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ min inverter
XMJN0    sel0    selb0   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ min inverter
XMJP0    sel0    selb0   vdd     vdd  sg13_lv_pmos  w=1u l=0.13u           as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ min inverter
XMIN1    selb1   isel1   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ min inverter
XMIP1    selb1   isel1   vdd     vdd  sg13_lv_pmos  w=1u l=0.13u           as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ min inverter
XMJN1    sel1    selb1   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ min inverter
XMJP1    sel1    selb1   vdd     vdd  sg13_lv_pmos  w=1u l=0.13u           as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ min inverter
XMIN2    selb2   isel2   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ min inverter
XMIP2    selb2   isel2   vdd     vdd  sg13_lv_pmos  w=1u l=0.13u           as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ min inverter
XMJN2    sel2    selb2   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ min inverter
XMJP2    sel2    selb2   vdd     vdd  sg13_lv_pmos  w=1u l=0.13u           as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}               $ min inverter

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------
* Mirror fingers carry 2.5 uA each: PMOS 6u/4u, NMOS sink 2u/8u, NMOS cascode 4u/2u.
XMPD     iref    iref    vdd     vdd  sg13_lv_pmos  w=24u l=4u ng=4        as={24u*0.34u} ad={24u*0.34u} ps={2*(24u+4*0.34u)} pd={2*(24u+4*0.34u)}       $ 4 fingers: 10 uA diode, unit of 3 fingers 7.5 uA
XMPN     nref    iref    vdd     vdd  sg13_lv_pmos  w=18u l=4u ng=3        as={18u*0.34u} ad={18u*0.34u} ps={2*(18u+3*0.34u)} pd={2*(18u+3*0.34u)}       $ 3 fingers: 7.5 uA to NMOS diode
XMNRC    nref    vcn     nrs     vss  sg13_lv_nmos  w=12u l=2u ng=3        as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+3*0.34u)} pd={2*(12u+3*0.34u)}       $ cascode replica
XMNR     nrs     nref    vss     vss  sg13_lv_nmos  w=6u l=8u ng=3         as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+3*0.34u)} pd={2*(6u+3*0.34u)}           $ 3 fingers: 7.5 uA diode

* cascode bias
XMPC     vcn     iref    vdd     vdd  sg13_lv_pmos  w=6u l=4u              as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)}               $ 1 finger: 2.5 uA
XMNC     vcn     vcn     vss     vss  sg13_lv_nmos  w=0.3u l=2u            as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}       $ weak diode: sink Vds near 0.2 V

* ------------------------------------------------------------------------------
* Up source
* ------------------------------------------------------------------------------
XMU0     su      iref    vdd     vdd  sg13_lv_pmos  w=72u l=4u ng=12       as={72u*0.34u} ad={72u*0.34u} ps={2*(72u+12*0.34u)} pd={2*(72u+12*0.34u)}     $ 12 fingers: 30 uA always on
XMU1     su      pg0     vdd     vdd  sg13_lv_pmos  w=24u l=4u ng=4        as={24u*0.34u} ad={24u*0.34u} ps={2*(24u+4*0.34u)} pd={2*(24u+4*0.34u)}       $ 4 fingers: 10 uA
XMU2     su      pg1     vdd     vdd  sg13_lv_pmos  w=48u l=4u ng=8        as={48u*0.34u} ad={48u*0.34u} ps={2*(48u+8*0.34u)} pd={2*(48u+8*0.34u)}       $ 8 fingers: 20 uA
XMU3     su      pg2     vdd     vdd  sg13_lv_pmos  w=90u l=4u ng=15       as={90u*0.34u} ad={90u*0.34u} ps={2*(90u+15*0.34u)} pd={2*(90u+15*0.34u)}     $ 15 fingers: 37.5 uA, top setting 39 fingers

* segment gates
XMGPN0   iref    sel0    pg0     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGPP0   iref    selb0   pg0     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGPO0   pg0     sel0    vdd     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ off pull-up
XMGPN1   iref    sel1    pg1     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGPP1   iref    selb1   pg1     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGPO1   pg1     sel1    vdd     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ off pull-up
XMGPN2   iref    sel2    pg2     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGPP2   iref    selb2   pg2     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGPO2   pg2     sel2    vdd     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ off pull-up

* ------------------------------------------------------------------------------
* Down sink
* ------------------------------------------------------------------------------
XMD0     sd0     nref    vss     vss  sg13_lv_nmos  w=24u l=8u ng=12       as={24u*0.34u} ad={24u*0.34u} ps={2*(24u+12*0.34u)} pd={2*(24u+12*0.34u)}     $ 12 fingers: 30 uA always on
XMDC0    sd      vcn     sd0     vss  sg13_lv_nmos  w=48u l=2u ng=12       as={48u*0.34u} ad={48u*0.34u} ps={2*(48u+12*0.34u)} pd={2*(48u+12*0.34u)}     $ cascode at finger density
XMD1     sd1     ng0     vss     vss  sg13_lv_nmos  w=8u l=8u ng=4         as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}           $ 4 fingers: 10 uA
XMDC1    sd      vcn     sd1     vss  sg13_lv_nmos  w=16u l=2u ng=4        as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+4*0.34u)} pd={2*(16u+4*0.34u)}       $ cascode at finger density
XMD2     sd2     ng1     vss     vss  sg13_lv_nmos  w=16u l=8u ng=8        as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}       $ 8 fingers: 20 uA
XMDC2    sd      vcn     sd2     vss  sg13_lv_nmos  w=32u l=2u ng=8        as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+8*0.34u)} pd={2*(32u+8*0.34u)}       $ cascode at finger density
XMD3     sd3     ng2     vss     vss  sg13_lv_nmos  w=30u l=8u ng=15       as={30u*0.34u} ad={30u*0.34u} ps={2*(30u+15*0.34u)} pd={2*(30u+15*0.34u)}     $ 15 fingers: 37.5 uA
XMDC3    sd      vcn     sd3     vss  sg13_lv_nmos  w=60u l=2u ng=15       as={60u*0.34u} ad={60u*0.34u} ps={2*(60u+15*0.34u)} pd={2*(60u+15*0.34u)}     $ cascode at finger density

* segment gates
XMGNN0   nref    sel0    ng0     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGNP0   nref    selb0   ng0     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGNO0   ng0     selb0   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ off pull-down
XMGNN1   nref    sel1    ng1     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGNP1   nref    selb1   ng1     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGNO1   ng1     selb1   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ off pull-down
XMGNN2   nref    sel2    ng2     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGNP2   nref    selb2   ng2     vdd  sg13_lv_pmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ gate switch
XMGNO2   ng2     selb2   vss     vss  sg13_lv_nmos  w=0.5u l=0.13u         as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}       $ off pull-down

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
XMSU     vp      upb     su      vdd  sg13_lv_pmos  w=8u l=0.13u           as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}               $ low drop at 97.5 uA
XMSUD    dummy   up      su      vdd  sg13_lv_pmos  w=8u l=0.13u           as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}               $ matches XMSU
XMSD     vp      dn      sd      vss  sg13_lv_nmos  w=5.2u l=0.13u         as={5.2u*0.34u} ad={5.2u*0.34u} ps={2*(5.2u+0.34u)} pd={2*(5.2u+0.34u)}       $ low drop at 97.5 uA
XMSDD    dummy   dnb     sd      vss  sg13_lv_nmos  w=5.2u l=0.13u         as={5.2u*0.34u} ad={5.2u*0.34u} ps={2*(5.2u+0.34u)} pd={2*(5.2u+0.34u)}       $ matches XMSD

* ------------------------------------------------------------------------------
* Dummy node buffer
* ------------------------------------------------------------------------------
* The buffer drives only 25 uA, so dummy leans on XCD during single-sided pulses.
* With one side held on at DC, dummy runs to a rail; vp is not affected.
XMB1     bx      vp      bt      vss  sg13_lv_nmos  w=8u l=1u              as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}               $ low offset pair
XMB2     dummy   dummy   bt      vss  sg13_lv_nmos  w=8u l=1u              as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}               $ low offset pair
XMB3     bx      bx      vdd     vdd  sg13_lv_pmos  w=8u l=1u              as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}               $ mirror load
XMB4     dummy   bx      vdd     vdd  sg13_lv_pmos  w=8u l=1u              as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}               $ mirror load
XMBT     bt      nref    vss     vss  sg13_lv_nmos  w=20u l=8u ng=10       as={20u*0.34u} ad={20u*0.34u} ps={2*(20u+10*0.34u)} pd={2*(20u+10*0.34u)}     $ 10 fingers: 25 uA tail, scaled with the top setting
XCD      dummy   vss     cap_cmim w=18u l=18u                                                                                                            $ 0.5 pF holds dummy through pulses

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
XRP      vp      vbp     vss     rppd          w=1u l=7.09u                                                                                             $ Rp 1.89 kohm, sized with Cp2 against the fitted Kp at every corner
XCP      vp      vss     cap_cmim      w=71.8u l=71.8u                                                                                                  $ Cp2 7.8 pF in one device, pole above 5 times the crossover

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_sel0        sel0   vss 1f
Cw_sel1        sel1   vss 1f
Cw_sel2        sel2   vss 1f
Cw_selb0       selb0  vss 1f
Cw_selb1       selb1  vss 1f
Cw_selb2       selb2  vss 1f
Cw_nref        nref   vss 1f
Cw_nrs         nrs    vss 1f
Cw_vcn         vcn    vss 1f
Cw_su          su     vss 1f
Cw_pg0         pg0    vss 1f
Cw_pg1         pg1    vss 1f
Cw_pg2         pg2    vss 1f
Cw_sd          sd     vss 1f
Cw_sd0         sd0    vss 1f
Cw_sd1         sd1    vss 1f
Cw_sd2         sd2    vss 1f
Cw_sd3         sd3    vss 1f
Cw_ng0         ng0    vss 1f
Cw_ng1         ng1    vss 1f
Cw_ng2         ng2    vss 1f
Cw_dummy       dummy  vss 1f
Cw_bx          bx     vss 1f
Cw_bt          bt     vss 1f

.ends pump
