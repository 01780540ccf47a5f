* cascode12 from kit devices: each finger is four main gates in series under four cascode gates in series
* A has three fingers and B six. Vcascode carries the cascode gate current drawn from node in, Vmain the main
* gate current drawn from node xa.
.subckt cascode12 in out vss
Vcascode in cas 0
Vmain xa main 0
XCA11 in cas a1c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA12 a1c1 cas a1c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA13 a1c2 cas a1c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA14 a1c3 cas xa vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XA11 xa main a1m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA12 a1m1 main a1m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA13 a1m2 main a1m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA14 a1m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCA21 in cas a2c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA22 a2c1 cas a2c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA23 a2c2 cas a2c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA24 a2c3 cas xa vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XA21 xa main a2m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA22 a2m1 main a2m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA23 a2m2 main a2m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA24 a2m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCA31 in cas a3c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA32 a3c1 cas a3c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA33 a3c2 cas a3c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCA34 a3c3 cas xa vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XA31 xa main a3m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA32 a3m1 main a3m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA33 a3m2 main a3m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XA34 a3m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCB11 out cas b1c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB12 b1c1 cas b1c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB13 b1c2 cas b1c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB14 b1c3 cas b1x vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XB11 b1x main b1m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB12 b1m1 main b1m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB13 b1m2 main b1m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB14 b1m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCB21 out cas b2c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB22 b2c1 cas b2c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB23 b2c2 cas b2c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB24 b2c3 cas b2x vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XB21 b2x main b2m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB22 b2m1 main b2m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB23 b2m2 main b2m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB24 b2m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCB31 out cas b3c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB32 b3c1 cas b3c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB33 b3c2 cas b3c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB34 b3c3 cas b3x vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XB31 b3x main b3m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB32 b3m1 main b3m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB33 b3m2 main b3m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB34 b3m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCB41 out cas b4c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB42 b4c1 cas b4c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB43 b4c2 cas b4c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB44 b4c3 cas b4x vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XB41 b4x main b4m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB42 b4m1 main b4m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB43 b4m2 main b4m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB44 b4m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCB51 out cas b5c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB52 b5c1 cas b5c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB53 b5c2 cas b5c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB54 b5c3 cas b5x vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XB51 b5x main b5m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB52 b5m1 main b5m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB53 b5m2 main b5m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB54 b5m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XCB61 out cas b6c1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB62 b6c1 cas b6c2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB63 b6c2 cas b6c3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XCB64 b6c3 cas b6x vss sg13_lv_nmos w=4u l=10u ng=1 m=1
XB61 b6x main b6m1 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB62 b6m1 main b6m2 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB63 b6m2 main b6m3 vss sg13_lv_nmos w=10u l=10u ng=1 m=1
XB64 b6m3 main vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
.ends
