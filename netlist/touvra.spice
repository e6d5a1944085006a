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
xen pdh vbp vbnc vbnc1 vbnc2 vbnc3 vbpc1 vbpc2 vbpc3 fbnc fbnc1 fbnc2 fbnc3 fbpc1 fbpc2 fbpc3 VDDA VSS enable
xfilter INP INN n5p n5n vtune vbpt vbns vbpc fbpc1 fbpc2 fbpc3 vbn fbnc fbnc1 fbnc2 fbnc3 VCM pdhb VDDA VSS filter

* output stage
xbuf n5p n5n VCM sump sumn OUT vbp VDDA VSS out_buf
xamp sump sumn OUT vbp vbpc pdh VDDA VSS opamp2

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* pins
cw_inp INP VSS 5.1f ; 60 um
cw_inn INN VSS 5.1f ; 60 um
cw_out OUT VSS 8.5f ; 100 um
cw_vcm VCM VSS 38f ; 450 um
cw_pd PD VSS 1.7f ; 20 um
cw_tune0 TUNE0 VSS 1.7f ; 20 um
cw_tune1 TUNE1 VSS 1.7f ; 20 um
cw_tune2 TUNE2 VSS 1.7f ; 20 um
cw_tune3 TUNE3 VSS 1.7f ; 20 um
cw_tune4 TUNE4 VSS 1.7f ; 20 um
* shifted controls
cw_pdh pdh VSS 42f ; 500 um
cw_pdhb pdhb VSS 17f ; 200 um
cw_t0 t0 VSS 6.8f ; 80 um
cw_t0b t0b VSS 6.8f ; 80 um
cw_t1 t1 VSS 6.8f ; 80 um
cw_t1b t1b VSS 6.8f ; 80 um
cw_t2 t2 VSS 6.8f ; 80 um
cw_t2b t2b VSS 6.8f ; 80 um
cw_t3 t3 VSS 13f ; 150 um
cw_t3b t3b VSS 13f ; 150 um
cw_t4 t4 VSS 13f ; 150 um
cw_t4b t4b VSS 13f ; 150 um
* references from the bias block
cw_vbp vbp VSS 21f ; 250 um
cw_vbn vbn VSS 30f ; 350 um
cw_vbpt vbpt VSS 8.5f ; 100 um
cw_vbns vbns VSS 8.5f ; 100 um
cw_vbpc vbpc VSS 8.5f ; 100 um
cw_vbpc1 vbpc1 VSS 1.7f ; 20 um, to the enable block
cw_fbpc1 fbpc1 VSS 8.5f ; 100 um
cw_vbpc2 vbpc2 VSS 1.7f ; 20 um, to the enable block
cw_fbpc2 fbpc2 VSS 8.5f ; 100 um
cw_vbpc3 vbpc3 VSS 1.7f ; 20 um, to the enable block
cw_fbpc3 fbpc3 VSS 8.5f ; 100 um
cw_vbnc vbnc VSS 1.7f ; 20 um, to the enable block beside the bias block
cw_vbnc1 vbnc1 VSS 1.7f ; 20 um, to the enable block beside the bias block
cw_vbnc2 vbnc2 VSS 1.7f ; 20 um, to the enable block beside the bias block
cw_vbnc3 vbnc3 VSS 1.7f ; 20 um, to the enable block beside the bias block
cw_fbnc fbnc VSS 8.5f ; 100 um
cw_fbnc1 fbnc1 VSS 8.5f ; 100 um
cw_fbnc2 fbnc2 VSS 8.5f ; 100 um
cw_fbnc3 fbnc3 VSS 8.5f ; 100 um
cw_vbase vbase VSS 6.8f ; 80 um
cw_vspan vspan VSS 6.8f ; 80 um
cw_vtune vtune VSS 10f ; 120 um
* output stage
cw_n5p n5p VSS 8.5f ; 100 um
cw_n5n n5n VSS 8.5f ; 100 um
cw_sump sump VSS 2.6f ; 30 um
cw_sumn sumn VSS 2.6f ; 30 um
.ends touvra
