* ==============================================================================
* pfd.sp    NAND tri-state phase-frequency detector
* ==============================================================================
* Junctions: ng=1 as=ad=w*0.34u, ps=pd=2*(w+0.34u).
* Wire load: every internal net carries Cw_<net> <net> vss 1f (local route).

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt pfd_inv a y vdd vss wn=0.5u wp=1u
XMN    y   a   vss vss sg13_lv_nmos w={wn} l=0.13u  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ set per instance
XMP    y   a   vdd vdd sg13_lv_pmos w={wp} l=0.13u  as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ 2x wn for mobility
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=1u wp=1u
XMNA   y   a   x   vss sg13_lv_nmos w={wn} l=0.13u  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ stack: 2x inverter
XMNB   x   b   vss vss sg13_lv_nmos w={wn} l=0.13u  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ stack: 2x inverter
XMPA   y   a   vdd vdd sg13_lv_pmos w={wp} l=0.13u  as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ matches inverter
XMPB   y   b   vdd vdd sg13_lv_pmos w={wp} l=0.13u  as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ matches inverter
Cw_x         x      vss 1f
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1.5u wp=1u
XMNA   y   a   x1  vss sg13_lv_nmos w={wn} l=0.13u  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ stack: 3x inverter
XMNB   x1  b   x2  vss sg13_lv_nmos w={wn} l=0.13u  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ stack: 3x inverter
XMNC   x2  c   vss vss sg13_lv_nmos w={wn} l=0.13u  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ stack: 3x inverter
XMPA   y   a   vdd vdd sg13_lv_pmos w={wp} l=0.13u  as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ matches inverter
XMPB   y   b   vdd vdd sg13_lv_pmos w={wp} l=0.13u  as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ matches inverter
XMPC   y   c   vdd vdd sg13_lv_pmos w={wp} l=0.13u  as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ matches inverter
Cw_x1        x1     vss 1f
Cw_x2        x2     vss 1f
.ends pfd_nand3

* ------------------------------------------------------------------------------
* Flip-flop, D tied high, clear active low
* ------------------------------------------------------------------------------
* X2, X5 and X6 are upsized because they sit in the reset loop.
.subckt pfd_flop clk clrb q vdd vss
X1     n4 n2       n1 vdd vss pfd_nand2
X2     n1 clk clrb n2 vdd vss pfd_nand3 wn=3u wp=4u
X3     n2 clk n4   n3 vdd vss pfd_nand3
X4     n3 clrb     n4 vdd vss pfd_nand2
X5     n2 qb       q  vdd vss pfd_nand2 wn=3u wp=3u
X6     q  n3 clrb  qb vdd vss pfd_nand3 wn=2u wp=3u

Cw_n1        n1     vss 1f
Cw_n2        n2     vss 1f
Cw_n3        n3     vss 1f
Cw_n4        n4     vss 1f
Cw_qb        qb     vss 1f
.ends pfd_flop

* ------------------------------------------------------------------------------
* Output pair with matched edges
* ------------------------------------------------------------------------------
* The inverted side passes a transmission gate in place of the first inverter,
* so both outputs see two stages of similar delay. force (forceb low) turns
* the gate off and pulls qt high, and the first inverter is a NOR, so out is
* held high and outb low whatever q does.
.subckt pfd_split q force forceb out outb vdd vss wnb=1.5u wpb=3u
XMN1   qi  q      vss vss sg13_lv_nmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ as the inverter it replaces
XMNF   qi  force  vss vss sg13_lv_nmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static force, min
XMPF   qis force  vdd vdd sg13_lv_pmos w={2u} l=0.13u    as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}  $ 2x for series stack, keeps the 1u edge
XMP1   qi  q      qis vdd sg13_lv_pmos w={2u} l=0.13u    as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}  $ 2x for series stack, keeps the 1u edge
X2     qi out  vdd vss pfd_inv wn=1.5u wp=3u
XMTN   qt  forceb q   vss sg13_lv_nmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ pass gate, on unless forced
XMTP   qt  force  q   vdd sg13_lv_pmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ pass gate, on unless forced
XMTU   qt  forceb vdd vdd sg13_lv_pmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static force, min
X3     qt outb vdd vss pfd_inv wn={wnb} wp={wpb}

* weak keeper aligns the crossings
XMKN1  outb out vss vss sg13_lv_nmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper
XMKP1  outb out vdd vdd sg13_lv_pmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper
XMKN2  out outb vss vss sg13_lv_nmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper
XMKP2  out outb vdd vdd sg13_lv_pmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper

Cw_qi        qi     vss 1f
Cw_qis       qis    vss 1f
Cw_qt        qt     vss 1f
.ends pfd_split

* ------------------------------------------------------------------------------
* Reset gate with hold
* ------------------------------------------------------------------------------
* rb = not (qa and qb, or hold). The hold devices sit off the falling edge of
* rb, which starts the reset, so the reset pulse keeps its width. The series
* PMOS is twice the pull-up width so rb still rises in about the same time.
.subckt pfd_reset qa qb hold rb vdd vss
XMNA   rb  qa   x   vss sg13_lv_nmos w=4u l=0.13u  as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  $ as the NAND it replaces
XMNB   x   qb   vss vss sg13_lv_nmos w=4u l=0.13u  as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  $ as the NAND it replaces
XMNH   rb  hold vss vss sg13_lv_nmos w=0.5u l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ static, min, little load on rb
XMPH   y   hold vdd vdd sg13_lv_pmos w=8u l=0.13u  as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+0.34u)} pd={2*(8u+0.34u)}  $ 2x for series stack
XMPA   rb  qa   y   vdd sg13_lv_pmos w=4u l=0.13u  as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  $ as the NAND it replaces
XMPB   rb  qb   y   vdd sg13_lv_pmos w=4u l=0.13u  as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}  $ as the NAND it replaces
Cw_x         x      vss 1f
Cw_y         y      vss 1f
.ends pfd_reset

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt pfd ref fb hold force_up force_dn up upb dn dnb vdd vss
XFU    ref clrb qu vdd vss pfd_flop
XFD    fb  clrb qd vdd vss pfd_flop

* reset delay
* The reset gate drives the clear line through XRD. An inverter pair here adds
* about 70 ps at typical, which would take the slow corner well past 300 ps.
* The resistor adds about 20 ps and spreads less over corners.
XR     qu qd hold rb vdd vss pfd_reset
XRD    rb  clrb  vss  rppd w=0.5u l=0.5u  $ one square into the clear load

* forces, only while held
XGU    force_up hold fub vdd vss pfd_nand2 wn=0.5u wp=0.5u
XGUI   fub fu vdd vss pfd_inv
XGD    force_dn hold fdb vdd vss pfd_nand2 wn=0.5u wp=0.5u
XGDI   fdb fd vdd vss pfd_inv

* outputs
* The pump's up side delivers less charge than its down side while both are on
* in the reset overlap, which left the net charge at equal edges near -3 fC at
* tt and -4.6 fC at ss. The up side's upb inverter is skewed (strong NMOS, weak
* PMOS) so the up switch opens early and closes late, by an amount that grows
* at the slow corner like the shortfall does. Its PMOS went from 1.1u to 0.9u
* with the force gates, which close the dn switch a little later.
XSU    qu fu fub up upb   vdd vss pfd_split wnb=3u wpb=0.9u
XSD    qd fd fdb dn dnb   vdd vss pfd_split

Cw_qu        qu     vss 1f
Cw_qd        qd     vss 1f
Cw_rb        rb     vss 1f
Cw_clrb      clrb   vss 1f
Cw_fub       fub    vss 1f
Cw_fu        fu     vss 1f
Cw_fdb       fdb    vss 1f
Cw_fd        fd     vss 1f
.ends pfd
