* two device wrappers with two width bins each, for the hand capacitance tests

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
+ swx_vth = {sw_vth_shift}
Msky130_fd_pr__nfet_01v8 d g s b nmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model nmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7 version = 4.5
+ binunit = 2 capmod = 2 permod = 1 tnom = 30
+ epsrox = 3.9 toxe = 4.148E-9 toxm = 4.148E-9
+ lint = 1.2E-8 wint = 2.2E-8 dlc = 1E-8 dwc = 0
+ vth0 = 0.50 lvth0 = 0 wvth0 = 0 pvth0 = 0 k1 = 0.9 k2 = -0.13 k3 = 2 k3b = 0.5 w0 = 0
+ lpe0 = 1E-7 lpeb = -7E-8 dvt0 = 0 dvt1 = 0.5 dvt2 = -0.03
+ ndep = 1.7E17 nsd = 1E20 phin = 0 kt1 = -0.3 kt1l = 0 kt2 = 0
+ cgso = {2E-10/sw_tox_ratio} cgdo = {2E-10/sw_tox_ratio} cgsl = 0 cgdl = 0 cf = 1.4E-12
+ cjs = 1.35E-3 mjs = 0.44 pbs = 0.73 cjsws = 3.7E-11 mjsws = 1E-3 pbsws = 0.2
+ cjswgs = 2.4E-10 mjswgs = 0.8 pbswgs = 0.96 tcj = 0 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0 tpbswg = 0

.model nmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6 version = 4.5
+ binunit = 2 capmod = 2 permod = 1 tnom = 30
+ epsrox = 3.9 toxe = 4.148E-9 toxm = 4.148E-9
+ lint = 1.2E-8 wint = 2.2E-8 dlc = 1E-8 dwc = 0
+ vth0 = 0.45 lvth0 = 0 wvth0 = 0 pvth0 = 0 k1 = 0.9 k2 = -0.13 k3 = 2 k3b = 0.5 w0 = 0
+ lpe0 = 1E-7 lpeb = -7E-8 dvt0 = 0 dvt1 = 0.5 dvt2 = -0.03
+ ndep = 1.7E17 nsd = 1E20 phin = 0 kt1 = -0.3 kt1l = 0 kt2 = 0
+ cgso = {2E-10/sw_tox_ratio} cgdo = {2E-10/sw_tox_ratio} cgsl = 0 cgdl = 0 cf = 1.4E-12
+ cjs = 1.35E-3 mjs = 0.44 pbs = 0.73 cjsws = 3.7E-11 mjsws = 1E-3 pbsws = 0.2
+ cjswgs = 2.4E-10 mjswgs = 0.8 pbswgs = 0.96 tcj = 0 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0 tpbswg = 0
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__pfet_01v8_hvt d g s b pmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}
+ delvto = {-0.0025/l+4e-4/(l*w)}

.model pmodel.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 1E-6 version = 4.5
+ binunit = 2 capmod = 2 permod = 1 tnom = 30
+ epsrox = 3.9 toxe = 4.23E-9 toxm = 4.23E-9
+ lint = -1.2E-8 wint = 9.4E-9 dlc = -2.6E-9 dwc = 0
+ vth0 = -1.1 k1 = 0.85 k2 = -0.1 k3 = -13.8 k3b = 2 w0 = 0
+ lpe0 = 0 lpeb = 0 dvt0 = 4.05 dvt1 = 0.3 dvt2 = 0.03
+ ndep = 1.7E17 nsd = 1E20 phin = 0 kt1 = -0.12 kt1l = 0 kt2 = 0
+ cgso = {5.9E-11/sw_tox_ratio} cgdo = {5.9E-11/sw_tox_ratio} cgsl = 7.5E-12 cgdl = 7.5E-12 cf = 1.2E-11
+ cjs = {7.4E-4*sw_cj_ratio} mjs = 0.35 pbs = 0.66 cjsws = 9.2E-11 mjsws = 0.27 pbsws = 0.74
+ cjswgs = {2.47E-10*sw_cj_ratio} mjswgs = 0.7 pbswgs = 1.39 tcj = 0 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0
+ tpbswg = 0

.model pmodel.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6 version = 4.5
+ binunit = 2 capmod = 2 permod = 1 tnom = 30
+ epsrox = 3.9 toxe = 4.23E-9 toxm = 4.23E-9
+ lint = -1.2E-8 wint = 9.4E-9 dlc = -2.6E-9 dwc = 0
+ vth0 = -1.1 k1 = 0.85 k2 = -0.1 k3 = -13.8 k3b = 2 w0 = 0
+ lpe0 = 0 lpeb = 0 dvt0 = 4.05 dvt1 = 0.3 dvt2 = 0.03
+ ndep = 1.7E17 nsd = 1E20 phin = 0 kt1 = -0.12 kt1l = 0 kt2 = 0
+ cgso = {5.9E-11/sw_tox_ratio} cgdo = {5.9E-11/sw_tox_ratio} cgsl = 7.5E-12 cgdl = 7.5E-12 cf = 1.2E-11
+ cjs = {7.4E-4*sw_cj_ratio} mjs = 0.35 pbs = 0.66 cjsws = 9.2E-11 mjsws = 0.27 pbsws = 0.74
+ cjswgs = {2.47E-10*sw_cj_ratio} mjswgs = 0.7 pbswgs = 1.39 tcj = 0 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0
+ tpbswg = 0
.ends sky130_fd_pr__pfet_01v8_hvt
