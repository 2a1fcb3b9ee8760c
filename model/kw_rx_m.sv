`timescale 1ns / 1ps

// kw_rx: the chain from the mixer input to the slicer output, one sample every DT
module kw_rx_m #(
    parameter real DT = 0.5e-9,
    parameter integer SEED = 1,
    parameter real MIX_GAIN_DB = 12.0,
    parameter real MIX_GAIN_LOW_DB = 11.4,
    parameter real NOISE_NV = 0.0,
    parameter real IF1_GAIN_DB = 14.0,
    parameter real IF1_F_HP = 1.0e6,
    parameter real IF1_F_LP = 80.0e6,
    parameter real IF1_V_LIM = 0.4,
    parameter real IF2_GAIN_DB = 14.0,
    parameter real IF2_F_HP = 1.0e6,
    parameter real IF2_F_LP = 80.0e6,
    parameter real IF2_V_LIM = 0.4,
    parameter real DET_K = 2.0,
    parameter real DET_STEP_MAX = 0.3,
    parameter real DET_V_TH = 0.025,
    parameter real DET_F1 = 11.0e6,
    parameter real DET_F2 = 20.0e6,
    parameter real REF_F1 = 11.0e6,
    parameter real REF_F2 = 20.0e6,
    parameter real SLC_HYST = 5.0e-3,
    parameter real SLC_OFFSET = 0.0,
    parameter real SLC_T0_NS = 10.0,
    parameter real SLC_Q = 0.2e-9
) (
    input  real  rf_pk,
    input  real  lo_level,
    output real  if_mix,
    output real  if1,
    output real  if2,
    output real  det,
    output real  reference,
    output logic dout
);

    logic tick = 1'b0;
    always #(DT * 0.5e9) tick = ~tick;

    kw_mixer_m #(.GAIN_DB(MIX_GAIN_DB), .GAIN_LOW_DB(MIX_GAIN_LOW_DB), .NOISE_NV(NOISE_NV),
                 .DT(DT), .SEED(SEED))
        mixer (.tick(tick), .rf_pk(rf_pk), .lo_level(lo_level), .if_out(if_mix));

    kw_ifstage_m #(.GAIN_DB(IF1_GAIN_DB), .F_HP(IF1_F_HP), .F_LP(IF1_F_LP), .V_LIM(IF1_V_LIM), .DT(DT))
        stage1 (.tick(tick), .in(if_mix), .out(if1));

    kw_ifstage_m #(.GAIN_DB(IF2_GAIN_DB), .F_HP(IF2_F_HP), .F_LP(IF2_F_LP), .V_LIM(IF2_V_LIM), .DT(DT))
        stage2 (.tick(tick), .in(if1), .out(if2));

    kw_det_m #(.K(DET_K), .STEP_MAX(DET_STEP_MAX), .V_TH(DET_V_TH), .F_DET1(DET_F1), .F_DET2(DET_F2),
               .F_REF1(REF_F1), .F_REF2(REF_F2), .DT(DT))
        detector (.tick(tick), .in(if2), .det(det), .reference(reference));

    kw_slicer_m #(.HYST(SLC_HYST), .OFFSET(SLC_OFFSET), .T0_NS(SLC_T0_NS), .Q(SLC_Q), .DT(DT))
        slicer (.tick(tick), .inp(reference), .inn(det), .out(dout));

endmodule
