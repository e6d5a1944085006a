.subckt touvra VDDA VDDD VSS INP INN OUT VCM PD TUNE0 TUNE1 TUNE2 TUNE3 TUNE4

* core-domain pins, shifted to vdda (pdh is pd at vdda level; spice names ignore case)
xlpd PD pdh pdhb VDDD VDDA VSS level_shift
xlt0 TUNE0 t0 t0b VDDD VDDA VSS level_shift
xlt1 TUNE1 t1 t1b VDDD VDDA VSS level_shift
xlt2 TUNE2 t2 t2b VDDD VDDA VSS level_shift
xlt3 TUNE3 t3 t3b VDDD VDDA VSS level_shift
xlt4 TUNE4 t4 t4b VDDD VDDA VSS level_shift

* references and tuning
xbias pdh pdhb t3 t3b t4 t4b vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns VCM vbase vspan VDDA VSS bias
xdac t0 t0b t1 t1b t2 t2b pdh pdhb vbase vspan vtune VDDA VSS tune_dac

* filter, held until the tune references settle
xen pdh vbp vbnc vbnc1 vbnc2 vbnc3 fbnc fbnc1 fbnc2 fbnc3 VDDA VSS enable
xfilter INP INN n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn fbnc fbnc1 fbnc2 fbnc3 VCM pdhb VDDA VSS filter

* output stage
xbuf n5p n5n VCM sump sumn OUT vbp VDDA VSS out_buf
xamp sump sumn OUT vbn pdh VDDA VSS opamp2
.ends touvra
