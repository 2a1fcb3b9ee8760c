real vin_pk, lo_level, envelope, rf_pk;
real if_mix, if1, if2, det, reference;
logic dout;

assign rf_pk = vin_pk * envelope;

kw_rx_m #(
    .DT(DT), .SEED(SEED), .MIX_GAIN_DB(MIX_GAIN_DB), .MIX_GAIN_LOW_DB(MIX_GAIN_LOW_DB),
    .NOISE_NV(NOISE_NV), .IF1_GAIN_DB(IF1_GAIN_DB), .IF1_F_HP(IF1_F_HP), .IF1_F_LP(IF1_F_LP),
    .IF1_V_LIM(IF_V_LIM), .IF2_GAIN_DB(IF2_GAIN_DB), .IF2_F_HP(IF2_F_HP), .IF2_F_LP(IF2_F_LP),
    .IF2_V_LIM(IF_V_LIM), .DET_K(DET_K), .DET_STEP_MAX(DET_STEP_MAX), .DET_V_TH(DET_V_TH),
    .DET_F1(DET_F1), .DET_F2(DET_F2), .REF_F1(REF_F1), .REF_F2(REF_F2), .SLC_HYST(SLC_HYST),
    .SLC_OFFSET(SLC_OFFSET), .SLC_T0_NS(SLC_T0_NS), .SLC_Q(SLC_Q)
) chain (
    .rf_pk(rf_pk), .lo_level(lo_level), .if_mix(if_mix), .if1(if1), .if2(if2),
    .det(det), .reference(reference), .dout(dout)
);

// envelope edge of EDGE_NS, rising or falling
task automatic ramp(input real to);
    real from;
    from = envelope;
    repeat (10) begin
        #(EDGE_NS / 10);
        envelope = envelope + (to - from) / 10;
    end
    envelope = to;
endtask
