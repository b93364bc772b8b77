// =============================================================================
// tests/cases/optical_sensor_fixed_width.v
// Model with one alarm width for every strike (wrong)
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

    // Tail as in the product model
    parameter real TAIL_NS = 6.542;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    reg      alarm_state;
    realtime light_end;
    realtime alarm_end;
    event    retime;

    initial begin
        alarm_state = 1'b1;
        light_end   = 0.0;
        alarm_end   = 0.0;
    end

    // -------------------------------------------------------------------------
    // Light strike
    // -------------------------------------------------------------------------

    // Called by the testbench, dut.light(duration_ns), at the start of the light
    task light(input real duration_ns);
        begin
            if ($realtime + (duration_ns > 0.0 ? duration_ns : 0.0) > light_end)
                light_end = $realtime + (duration_ns > 0.0 ? duration_ns : 0.0);
            if (EN_B === 1'b0)
                hold($realtime + 100.0 + TAIL_NS);
            else if (EN_B !== 1'b1)
                alarm_state = 1'bx;
        end
    endtask

    task hold(input realtime end_ns);
        begin
            alarm_state = 1'b0;
            if (end_ns > alarm_end)
                alarm_end = end_ns;
            -> retime;
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset and self-recovery
    // -------------------------------------------------------------------------

    // A light still on when the sensor is armed raises the alarm at once
    always @(EN_B)
        if (EN_B === 1'b1)
            alarm_state = 1'b1;
        else if (EN_B === 1'b0) begin
            if ($realtime < light_end)
                hold(light_end + TAIL_NS);
        end else
            alarm_state = 1'bx;

    // Each strike starts its own timer; only the one that reaches the
    // latest alarm end releases the alarm.
    always @(retime)
        fork : release_timer
            realtime wait_ns;
            begin
                wait_ns = alarm_end - $realtime;
                #(wait_ns);
                if (EN_B === 1'b0 && $realtime >= alarm_end)
                    alarm_state = 1'b1;
            end
        join_none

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
