.subckt kw_rx VDD VSS RFP RFN LOP LON ITH DOUT EN

xbias VDD VSS ib_mix ib_if1 ib_if2 ib_det ib_slc EN fast kw_bias
xmixer VDD VSS RFP RFN LOP LON ifp ifn ib_mix fast kw_mixer
xifamp VDD VSS ifp ifn if2p if2n ib_if1 ib_if2 fast kw_ifamp
xdet VDD VSS if2p if2n ITH det ref ib_det EN fast kw_det
xslicer VDD VSS ref det DOUT ib_slc EN kw_slicer

* estimated wire loads between blocks
cw_ifp ifp VSS 15f
cw_ifn ifn VSS 15f
cw_if2p if2p VSS 20f
cw_if2n if2n VSS 20f
cw_det det VSS 10f
cw_ref ref VSS 10f
cw_dout DOUT VSS 5f
cw_ib_mix ib_mix VSS 30f
cw_ib_if1 ib_if1 VSS 40f
cw_ib_if2 ib_if2 VSS 50f
cw_ib_det ib_det VSS 60f
cw_ib_slc ib_slc VSS 60f
cw_en EN VSS 20f
cw_fast fast VSS 60f
.ends kw_rx
