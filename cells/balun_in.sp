* Input balun, 50 ohm single-ended to 100 ohm differential, with DC blocks
.subckt balun_in rfin outp outn vss params: lp=60p ls=60p k=0.75 cblock=7u

* transformer model, Q = 10 at 140 GHz
lpri rfin pri {lp}
rpri pri vss {2*3.14159265*140e9*lp/10}
lsecp secp ct {ls}
rsecp tapp secp {2*3.14159265*140e9*ls/10}
lsecn ct secn {ls}
rsecn secn tapn {2*3.14159265*140e9*ls/10}
kps lpri lsecp {k}
kpn lpri lsecn {k}
kss lsecp lsecn {k}

* centre tap
* The tap carries only common-mode current, so its resistor damps the input's common-mode
* ring near 40 GHz and leaves the differential path alone.
xrct ct vss vss rppd w=6.6u l=0.5u  $ about 30 ohm

* DC blocks
xcbp tapp outp cap_cmim w={cblock} l={cblock}
xcbn tapn outn cap_cmim w={cblock} l={cblock}
.ends balun_in
