// =============================================================================
// cells/optical_sensor/optical_sensor.v
// Behavioural model of the optical sensor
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

    // Time ALARM_B stays low after the light ends, in ns. The default is the
    // shortest tail_ns of doc/optical_sensor_characterisation.csv (the
    // recovery bench on the extracted cell at every corner, temperature and
    // supply), so that, for the specified strikes (100 ns of 0.5 uA, 10 ns of
    // 2 uA), the model never holds an alarm longer than the cell. Near the
    // threshold the cell's alarm starts later and ends sooner than the
    // model's, and a strike below the threshold raises no alarm in the cell.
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
                hold(light_end + TAIL_NS);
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
