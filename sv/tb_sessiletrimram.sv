// =============================================================================
// tb_sessiletrimram.sv    self-checking testbench of the behavioural view
// =============================================================================

`timescale 1ps / 1ps

module tb_sessiletrimram;

    localparam integer REPORTED_MISMATCHES = 20;

    logic         clk;
    logic         en;
    logic         we;
    logic [3:0]   a;
    logic [15:0]  d;
    wire  [15:0]  dout;
    wire  [239:0] q;

    sessiletrimram dut (
        .CLK(clk), .EN(en), .WE(we), .A(a), .D(d), .DLY(3'd0), .DOUT(dout),
        .Q0(q[15:0]),      .Q1(q[31:16]),    .Q2(q[47:32]),    .Q3(q[63:48]),
        .Q4(q[79:64]),     .Q5(q[95:80]),    .Q6(q[111:96]),   .Q7(q[127:112]),
        .Q8(q[143:128]),   .Q9(q[159:144]),  .Q10(q[175:160]), .Q11(q[191:176]),
        .Q12(q[207:192]),  .Q13(q[223:208]), .Q14(q[239:224])
    );

    reg [8*256:1] path;
    reg [8*8:1]   kind;
    reg [63:0]    when;
    reg [31:0]    level;
    reg [31:0]    enable;
    reg [31:0]    write;
    reg [31:0]    word;
    reg [15:0]    value;
    integer       file;
    integer       status;
    integer       line;
    integer       compared;
    integer       unknown;
    integer       mismatches;

    // An x in the expected value demands an x at the output, so a word that was
    // never written must not read as 0, 1 or z.
    task automatic compare(input [15:0] seen, input [15:0] expected, input integer index);
        integer b;
        begin
            for (b = 0; b < 16; b = b + 1) begin
                compared = compared + 1;
                if (expected[b] === 1'bx)
                    unknown = unknown + 1;
                if (seen[b] !== expected[b]) begin
                    mismatches = mismatches + 1;
                    if (mismatches <= REPORTED_MISMATCHES && index < 0)
                        $display("mismatch at %0d ps, line %0d: DOUT[%0d] is %b, expected %b",
                                 $time, line, b, seen[b], expected[b]);
                    else if (mismatches <= REPORTED_MISMATCHES)
                        $display("mismatch at %0d ps, line %0d: Q%0d[%0d] is %b, expected %b",
                                 $time, line, index, b, seen[b], expected[b]);
                end
            end
        end
    endtask

    task automatic fields(input integer found, input integer wanted);
        if (found != wanted)
            $fatal(1, "FAIL: line %0d of %0s is malformed", line, path);
    endtask

    initial begin
        clk = 1'b0;
        en = 1'b0;
        we = 1'b0;
        a = 4'h0;
        d = 16'h0000;
        compared = 0;
        unknown = 0;
        mismatches = 0;
        line = 0;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "FAIL: no vector file given (+vectors=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "FAIL: cannot open %0s", path);

        // Replay
        status = $fscanf(file, "%d %s", when, kind);
        while (status == 2) begin
            line = line + 1;
            if (when > $time)
                #(when - $time);
            if (kind == "clk") begin
                fields($fscanf(file, "%d", level), 1);
                clk = level[0];
            end else if (kind == "in") begin
                fields($fscanf(file, "%d %d %h %h", enable, write, word, value), 4);
                en = enable[0];
                we = write[0];
                a = word[3:0];
                d = value;
            end else if (kind == "dout") begin
                fields($fscanf(file, "%h", value), 1);
                compare(dout, value, -1);
            end else if (kind == "q") begin
                fields($fscanf(file, "%d %h", word, value), 2);
                if (word > 14)
                    $fatal(1, "FAIL: line %0d of %0s names no Q word", line, path);
                compare(q[word * 16 +: 16], value, word);
            end else begin
                $fatal(1, "FAIL: unknown record %0s on line %0d of %0s", kind, line, path);
            end
            status = $fscanf(file, "%d %s", when, kind);
        end
        if (status > 0 || !$feof(file))
            $fatal(1, "FAIL: line %0d of %0s is malformed", line + 1, path);
        $fclose(file);

        // Verdict
        $display("%0s: %0d bits compared, %0d of them expected unknown, %0d mismatches",
                 path, compared, unknown, mismatches);
        if (mismatches != 0)
            $fatal(1, "FAIL: %0d mismatches", mismatches);
        if (compared == 0)
            $fatal(1, "FAIL: no output was compared");
        if (unknown == 0)
            $fatal(1, "FAIL: no never-written word was checked");
        $display("PASS");
        $finish;
    end

endmodule
