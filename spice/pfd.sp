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
* The inverted side passes an always-on transmission gate in place of the first
* inverter, so both outputs see two stages of similar delay.
.subckt pfd_split q out outb vdd vss wnb=1.5u wpb=3u
X1     q  qi   vdd vss pfd_inv wn=0.5u wp=1u
X2     qi out  vdd vss pfd_inv wn=1.5u wp=3u
XMTN   qt  vdd q   vss sg13_lv_nmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ always-on pass gate
XMTP   qt  vss q   vdd sg13_lv_pmos w={0.5u} l=0.13u  as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}  $ always-on pass gate
X3     qt outb vdd vss pfd_inv wn={wnb} wp={wpb}

* weak keeper aligns the crossings
XMKN1  outb out vss vss sg13_lv_nmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper
XMKP1  outb out vdd vdd sg13_lv_pmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper
XMKN2  out outb vss vss sg13_lv_nmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper
XMKP2  out outb vdd vdd sg13_lv_pmos w={0.3u} l=0.13u  as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}  $ weak keeper

Cw_qi        qi     vss 1f
Cw_qt        qt     vss 1f
.ends pfd_split

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt pfd ref fb up upb dn dnb vdd vss
XFU    ref clrb qu vdd vss pfd_flop
XFD    fb  clrb qd vdd vss pfd_flop

* reset delay
* The NAND drives the clear line through XRD. An inverter pair here adds about
* 70 ps at typical, which would take the slow corner well past 300 ps. The resistor
* adds about 20 ps and spreads less over corners.
XR     qu qd rb    vdd vss pfd_nand2 wn=4u wp=4u
XRD    rb  clrb  vss  rppd w=0.5u l=0.5u  $ one square into the clear load

* outputs
* The pump's up side delivers less charge than its down side while both are on
* in the reset overlap, which left the net charge at equal edges near -3 fC at
* tt and -4.6 fC at ss. The up side's upb inverter is skewed (strong NMOS, weak
* PMOS) so the up switch opens early and closes late, by an amount that grows
* at the slow corner like the shortfall does.
XSU    qu up upb   vdd vss pfd_split wnb=3u wpb=1.1u
XSD    qd dn dnb   vdd vss pfd_split

Cw_qu        qu     vss 1f
Cw_qd        qd     vss 1f
Cw_rb        rb     vss 1f
Cw_clrb      clrb   vss 1f
.ends pfd
