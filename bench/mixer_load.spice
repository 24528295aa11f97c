* Bench-side model of the mixer's input, per side: 2 pF in series, then 2 kohm in parallel with 200 fF.
.subckt mixer_load inp inn vss
XCP inp sp cap_cmim w=36.5u l=36.5u
XRP sp vss vss rppd w=1u l=7.6u b=0
XCPP sp vss cap_cmim w=11.5u l=11.5u
XCN inn sn cap_cmim w=36.5u l=36.5u
XRN sn vss vss rppd w=1u l=7.6u b=0
XCNP sn vss cap_cmim w=11.5u l=11.5u
.ends mixer_load
