// Testbench that drives jurma_model with a level and a sine and writes its bitstreams.
`timescale 1ns/1ps

module jurma_model_tb;
    localparam real PI = 3.14159265358979323846;
    localparam real HALF_PERIOD = 1e9 / 3e6 / 2.0;     // ns

    int    clocks, cycles, period, trace;
    real   level, amplitude;
    string out;
    string missing = "";

    logic clock = 1'b0;
    real  x = 0.0;
    logic y1, y2;
    real  v1, v2;

    jurma_model dut (.clock(clock), .x(x), .y1(y1), .y2(y2), .v1(v1), .v2(v2));

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin : RUN
        int  file;
        real v1_now, v2_now, v1_peak, v2_peak;

        // READ
        if (!$value$plusargs("clocks=%d", clocks)) missing = {missing, " +clocks"};
        if (!$value$plusargs("level=%f", level)) missing = {missing, " +level"};
        if (!$value$plusargs("amplitude=%f", amplitude)) missing = {missing, " +amplitude"};
        if (!$value$plusargs("cycles=%d", cycles)) missing = {missing, " +cycles"};
        if (!$value$plusargs("period=%d", period)) missing = {missing, " +period"};
        if (!$value$plusargs("out=%s", out)) missing = {missing, " +out"};
        if (missing != "")
            $fatal(1, "jurma_model_tb: no value given for%s", missing);
        if (!$value$plusargs("trace=%d", trace))
            trace = 0;
        if (clocks < 1)
            $fatal(1, "jurma_model_tb: +clocks=%0d, it must be at least 1", clocks);
        if (period < 1)
            $fatal(1, "jurma_model_tb: +period=%0d, it must be at least 1", period);
        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "jurma_model_tb: cannot write %s", out);

        // CLOCKS
        // v1 and v2 are written beside the bits decided on them. The first clock waits a nanosecond,
        // for the model to read its parameters and set its state.
        v1_peak = 0.0;
        v2_peak = 0.0;
        #1;
        for (int n = 0; n < clocks; n++) begin
            x = level + amplitude * $sin(2.0 * PI * cycles * n / period);
            v1_now = v1;
            v2_now = v2;
            #(HALF_PERIOD) clock = 1'b1;
            #(HALF_PERIOD) clock = 1'b0;
            if (trace)
                $fdisplay(file, "%0d %0d %.17g %.17g", y1, y2, v1_now, v2_now);
            else
                $fdisplay(file, "%0d %0d", y1, y2);
            if (magnitude(v1_now) > v1_peak) v1_peak = magnitude(v1_now);
            if (magnitude(v2_now) > v2_peak) v2_peak = magnitude(v2_now);
        end
        $fclose(file);

        // SUMMARY
        $display("v1_peak = %.9g", v1_peak);
        $display("v2_peak = %.9g", v2_peak);
        $display("clipped1 = %0d", dut.clipped1);
        $display("clipped2 = %0d", dut.clipped2);
        $display("slewed1 = %0d", dut.slewed1);
        $display("cut1 = %0d", dut.cut1);
        $display("clocks = %0d", clocks);
        $finish;
    end
endmodule
