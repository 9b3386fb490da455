* Static start-up: weak pull-up on st, injector on pbias
.subckt vref_start vdd vss pbias st

* PULL-UP STACK
* 32 long PMOS in series give about 0.1 uA at 3.3 V, so the release needs little pull-down
XU1 vdd vss u1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU2 u1 vss u2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU3 u2 vss u3 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU4 u3 vss u4 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU5 u4 vss u5 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU6 u5 vss u6 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU7 u6 vss u7 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU8 u7 vss u8 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU9 u8 vss u9 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU10 u9 vss u10 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU11 u10 vss u11 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU12 u11 vss u12 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU13 u12 vss u13 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU14 u13 vss u14 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU15 u14 vss u15 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU16 u15 vss u16 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU17 u16 vss u17 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU18 u17 vss u18 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU19 u18 vss u19 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU20 u19 vss u20 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU21 u20 vss u21 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU22 u21 vss u22 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU23 u22 vss u23 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU24 u23 vss u24 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU25 u24 vss u25 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU26 u25 vss u26 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU27 u26 vss u27 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU28 u27 vss u28 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU29 u28 vss u29 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU30 u29 vss u30 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU31 u30 vss u31 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XU32 u31 vss st vdd sg13_hv_pmos w=0.3u l=10u ng=1

* INJECTOR
XI1 pbias st vss vss sg13_hv_nmos w=0.5u l=2u ng=1    $ pulls pbias down while st is high

.ends vref_start
