// ---------------------------------------------------------------
// rousha_tb.sv  coherent sine record of the model
// ---------------------------------------------------------------

`timescale 1ps/1fs

module rousha_tb;

    // ---------------------------------------------------------------- record settings
    real   frequency;                         // input, Hz
    real   amplitude;                         // differential peak, V
    real   vcm;
    int    points, skip;
    string path;

    logic clk;
    real  inp, inn, outp, outn;
    logic p1n;
    int   file, held;

    rousha dut (.clk(clk), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .p1n(p1n));

    // 20 MHz, high in hold, first edge at zero as in the transistor benches
    initial begin
        clk = 1'b1;
        forever #25000 clk = ~clk;
    end

    // The input is updated between the model's steps, so that each step
    // sees the value of its own instant.
    initial begin
        if (!$value$plusargs("frequency=%g", frequency)) $fatal(1, "rousha_tb: no +frequency");
        if (!$value$plusargs("amplitude=%g", amplitude)) amplitude = 1.0;
        if (!$value$plusargs("vcm=%g", vcm)) vcm = 1.5;
        if (!$value$plusargs("points=%d", points)) $fatal(1, "rousha_tb: no +points");
        if (!$value$plusargs("skip=%d", skip)) skip = 16;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "rousha_tb: no +out=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "rousha_tb: cannot write %s", path);
        held = 0;
        #5;
        forever begin
            inp = vcm + 0.5 * amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1e-12);
            inn = 2.0 * vcm - inp;
            #10;
        end
    end

    // ---------------------------------------------------------------- held values
    always @(negedge p1n) begin
        held++;
        if (held > skip) $fwrite(file, "%.12e %.12e\n", $realtime * 1e-12, outp - outn);
        if (held == skip + points) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
