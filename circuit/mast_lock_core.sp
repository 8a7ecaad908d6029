* mast-lock core
* The logic sits outside, in the bench: it reads REF, FB, WIDE and SLICE and drives the *_L nets.
* Each block draws its supply through its own 0 V source, so a bench can read each block's
* current as i(v.xcore.vsupply_BLOCK); the sources add one branch each and change no node.
.subckt mast_lock_core VDD VSS IF EN ATEST CKS REF FB WIDE SLICE OPEN_L TRACK_L LOCK_L DATA_L LOCK DATA

* supply of each block
Vsupply_bias VDD VDD_BIAS 0
Vsupply_limiter VDD VDD_LIMITER 0
Vsupply_pfd VDD VDD_PFD 0
Vsupply_pi_network VDD VDD_PI_NETWORK 0
Vsupply_ota VDD VDD_OTA 0
Vsupply_test_mux VDD VDD_TEST_MUX 0
Vsupply_vco VDD VDD_VCO 0
Vsupply_data_filter VDD VDD_DATA_FILTER 0
Vsupply_slicer VDD VDD_SLICER 0
Vsupply_buffers VDD VDD_BUFFERS 0

* reference and bias
XBIAS VDD_BIAS VSS IOTA IVCO VREF bias

* front end
XLIM VDD_LIMITER VSS IF REF limiter

* phase detector and loop filter
XPFD VDD_PFD VSS EN REF FB UPN DN WIDE pfd
XPI VDD_PI_NETWORK VSS EN VREF UPN DN INN VOTA pi_network
XOTA VDD_OTA VSS EN IOTA VREF INN VOTA ota

* control node and oscillator
XMUX VDD_TEST_MUX VSS OPEN VOTA ATEST VCTRL test_mux
XVCO VDD_VCO VSS EN VCTRL VREF REF TRACK IVCO FB vco

* data path
XFILT VDD_DATA_FILTER VSS TRACK CKS VCTRL DAT AVG data_filter
XSLICE VDD_SLICER VSS CKS IOTA DAT AVG SLICE slicer

* logic outputs through kit buffers
XBOPEN OPEN OPEN_L VDD_BUFFERS VSS sg13g2_buf_1
XBTRACK TRACK TRACK_L VDD_BUFFERS VSS sg13g2_buf_1
XBLOCK LOCK LOCK_L VDD_BUFFERS VSS sg13g2_buf_1
XBDATA DATA DATA_L VDD_BUFFERS VSS sg13g2_buf_1

* wire load estimates
* FB, UPN, DN, VCTRL and SLICE carry theirs in the block that drives them.
Cw_ref REF VSS 3f
Cw_vota VOTA VSS 3f
Cw_vref VREF VSS 2f
Cw_open OPEN VSS 1f
Cw_track TRACK VSS 1f
.ends mast_lock_core
