* mast-lock core
* The logic sits outside, in the bench: it reads REF, FB, WIDE and SLICE and drives the *_L nets.
.subckt mast_lock_core VDD VSS IF EN ATEST CKS REF FB WIDE SLICE OPEN_L TRACK_L LOCK_L DATA_L LOCK DATA

* reference and bias
XBIAS VDD VSS IOTA IVCO VREF bias

* front end
XLIM VDD VSS IF REF limiter

* phase detector and loop filter
XPFD VDD VSS EN REF FB UPN DN WIDE pfd
XPI VDD VSS EN VREF UPN DN INN VOTA pi_network
XOTA VDD VSS EN IOTA VREF INN VOTA ota

* control node and oscillator
XMUX VDD VSS OPEN VOTA ATEST VCTRL test_mux
XVCO VDD VSS EN VCTRL IVCO FB vco

* data path
XFILT VDD VSS TRACK CKS VCTRL DAT AVG data_filter
XSLICE VDD VSS CKS IOTA DAT AVG SLICE slicer

* logic outputs through kit buffers
XBOPEN OPEN OPEN_L VDD VSS sg13g2_buf_1
XBTRACK TRACK TRACK_L VDD VSS sg13g2_buf_1
XBLOCK LOCK LOCK_L VDD VSS sg13g2_buf_1
XBDATA DATA DATA_L VDD VSS sg13g2_buf_1

* wire load estimates
* FB, UPN, DN, VCTRL and SLICE carry theirs in the block that drives them.
Cw_ref REF VSS 3f
Cw_vota VOTA VSS 3f
Cw_vref VREF VSS 2f
Cw_open OPEN VSS 1f
Cw_track TRACK VSS 1f
.ends mast_lock_core
