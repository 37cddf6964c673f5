* Stand-in bias_top for bench development (crude: no bandgap, no OTA, no cascodes).
* Same ports as the real block. Kit devices only. Loop probes VLOOP_CG / VLOOP_BG sit in the
* diode connections of the master PMOS and of the sink NMOS so the loop bench has loops to probe.
.subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2
* power-down inverter
XMPI pdb PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMNI pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* master current: PMOS diode into rppd returning to VSSM (I = (VDD - VSG) / R)
XMP0 gp gpg VDD VDD sg13_lv_pmos w=10u l=1u ng=1 m=1
VLOOP_CG gpg gp 0
XMSW gp pdb rtop VSS sg13_lv_nmos w=4u l=0.2u ng=1 m=1
XR0 rtop VSSM VSS rppd w=1u l=40u b=0 m=1
XMPPD gpg pdb VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 m=1
XC0 gpg VDD cap_cmim w=10u l=10u
* reference: 10 uA into rppd + npn diode
XMP1 VREF gpg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XR1 VREF nb VSS rppd w=1u l=4u b=0 m=1
XQ1 nb nb VSS VSS npn13G2 Nx=1
* sink mirror
XMP2 nd gpg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMN0 nd ndg VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
VLOOP_BG ndg nd 0
XMNPD ndg PD VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1
XMN1 ISNK1 ndg VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN2 ISNK2 ndg VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN3 ISNK3 ndg VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN4 ISNK4 ndg VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
* sources
XMS1 ISRC1 gpg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMS2 ISRC2 gpg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends bias_top
