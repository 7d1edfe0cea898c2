** a driver without hv devices
.subckt tiny_driver ctl out vdd vneg vss
XMbuffer out ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
