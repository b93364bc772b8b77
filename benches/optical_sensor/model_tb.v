// =============================================================================
// benches/optical_sensor/model_tb.v
// Testbench of the sensor's behavioural model
// =============================================================================

`timescale 1ns/1ps
`default_nettype none

module model_tb;

    reg  en_b;
    wire alarm_b;
    wire vpwr = 1'b1;
    wire vgnd = 1'b0;

    integer checks   = 0;
    integer failures = 0;
    real    tail;

    optical_sensor dut (
        .EN_B    (en_b),
        .ALARM_B (alarm_b),
        .VPWR    (vpwr),
        .VGND    (vgnd),
        .VPB     (vpwr),
        .VNB     (vgnd)
    );

    task check(input expected, input [8*48-1:0] what);
        begin
            checks = checks + 1;
            if (alarm_b !== expected) begin
                failures = failures + 1;
                $display("FAIL at %0.3f ns: ALARM_B is %b, expected %b (%0s)", $realtime, alarm_b, expected, what);
            end
        end
    endtask

    // alarm for exactly the light plus the tail, checked 0.1 ns either side
    task strike(input real duration_ns, input [8*48-1:0] what);
        begin
            dut.light(duration_ns);
            #0.1  check(1'b0, what);
            #(duration_ns + tail - 0.2) check(1'b0, what);
            #0.2  check(1'b1, what);
        end
    endtask

    initial begin
        tail = dut.TAIL_NS;

        // reset
        en_b = 1'b1;
        #100  check(1'b1, "reset");

        // arm, then a 100 ns strike read 2 us later
        en_b = 1'b0;
        #100  check(1'b1, "armed in the dark");
        strike(100.0, "100 ns strike");
        #(2000.0 - 100.0 - tail) check(1'b1, "read 2 us after the 100 ns strike");

        // a 10 ns strike ends 10 ns plus the tail later, not 100
        strike(10.0, "10 ns strike");
        #(2000.0 - 10.0 - tail) check(1'b1, "read 2 us after the 10 ns strike");

        // a short strike inside a long one does not end the alarm early
        dut.light(100.0);
        #50   dut.light(10.0);
        #(50.0 + tail - 0.1) check(1'b0, "long strike, short one inside");
        #0.2  check(1'b1, "long strike, short one inside");

        // EN_B rising ends the alarm at once
        #100  dut.light(100.0);
        #20   en_b = 1'b1;
        #0.1  check(1'b1, "reset during an alarm");

        // no alarm while reset, but one at re-arm if the light is still on
        #100  dut.light(100.0);
        #0.1  check(1'b1, "light during reset");
        #49.9 en_b = 1'b0;
        #0.1  check(1'b0, "re-armed under light");
        #(50.0 + tail - 0.2) check(1'b0, "re-armed under light");
        #0.2  check(1'b1, "re-armed under light");

        // unknown enable gives an unknown alarm
        #100  en_b = 1'bx;
        #0.1  check(1'bx, "unknown EN_B");

        $display("model test: %0d checks, %0d failures, tail %0.3f ns", checks, failures, tail);
        if (failures == 0)
            $display("MODEL PASS");
        else
            $display("MODEL FAIL");
        $finish;
    end

endmodule

`default_nettype wire
