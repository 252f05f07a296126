* one degenerated stage
.subckt amp vdd vss in out
XQ1 out in e vss npn13G2 Nx=8
XRload vdd out vss rppd w=3u l=1u m=1 b=0
XRdegen e deg vss rppd w=10u l=0.9u m=1 b=0
XLdegen deg vss coil l=170p f=60g q=10
XCin in vss cap_cmim w=10u l=10u m=1
.ends amp
