// =============================================================================
// tests/cases/optical_sensor_latching.v
// Model that holds the alarm until reset (wrong)
// =============================================================================

`timescale 1ns/1ps
`default_nettype none

module optical_sensor (EN_B, ALARM_B, VPWR, VGND, VPB, VNB);

    input  wire EN_B;
    output wire ALARM_B;

    // verilator lint_off UNUSEDSIGNAL
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;
    // verilator lint_on UNUSEDSIGNAL

    // -------------------------------------------------------------------------
    // Reset and light strike
    // -------------------------------------------------------------------------

    parameter real TAIL_NS = 6.542;

    event strike;

    task light(input real duration_ns);
        -> strike;
    endtask

    reg alarm_state;

    initial alarm_state = 1'b1;

    // A rising EN_B never ends at 0, so EN_B at 0 here means a strike
    always @(strike or posedge EN_B)
        if (EN_B === 1'b1)
            alarm_state <= 1'b1;
        else if (EN_B === 1'b0)
            alarm_state <= 1'b0;
        else
            alarm_state <= 1'bx;

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

`ifdef USE_POWER_PINS
    assign ALARM_B = (VPWR === 1'b1 && VGND === 1'b0) ? alarm_state : 1'bx;
`else
    assign ALARM_B = alarm_state;
`endif

endmodule

`default_nettype wire
