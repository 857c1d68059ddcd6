// Trim register testbench around the cascade model

`timescale 1ns / 1ps

module trim_reg_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real SHIFT_PERIOD = 100.0;
    localparam int  SETTLE_PERIODS = 400;
    localparam int  MEAN_PERIODS = 19;
    localparam real NOMINAL_STEP = 2.06e-3;
    localparam real STEP_LOW = 0.7;
    localparam real STEP_HIGH = 1.4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       sle = 1'b0;
    logic       nv_valid = 1'b0;
    logic [4:0] nv_code = 5'b00000;
    logic       trim4, trim3, trim2, trim1, trim0;
    logic [4:0] trim;
    real        vin = 0.0;
    real        vout;

    int failures = 0;
    int checks = 0;
    int reset_unknown_bits = 5;
    real zero_output;

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    trim_reg dut (
        .clk(clk), .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .sle(sle),
        .nv_valid(nv_valid), .nv_code(nv_code),
        .trim4(trim4), .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0)
    );

    assign trim = {trim4, trim3, trim2, trim1, trim0};

    elliptic_lowpass_model model (.clk(clk), .vin(vin), .trim(trim), .vout(vout));

    // signed code as the trim bits
    function automatic logic [4:0] bits(input int code);
        return {code < 0 ? 1'b1 : 1'b0, 4'(code < 0 ? -code : code)};
    endfunction

    function automatic int unknown_bits(input logic [4:0] value);
        int count = 0;
        for (int i = 0; i < 5; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(input string name, input logic ok, input string detail);
        checks++;
        if (ok === 1'b1)
            $display("trim_reg_tb: pass  %s", name);
        else begin
            failures++;
            $display("trim_reg_tb: MISS  %s: %s", name, detail);
        end
    endtask

    task automatic check_code(input string name, input logic [4:0] expected);
        check(name, trim === expected, $sformatf("trim4..trim0 = %b, expected %b", trim, expected));
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // shift a code in, trim4 first, sdi taken on the rising sclk edge
    task automatic shift_code(input logic [4:0] code);
        for (int i = 4; i >= 0; i--) begin
            sdi = code[i];
            #(SHIFT_PERIOD / 2) sclk = 1'b1;
            #(SHIFT_PERIOD / 2) sclk = 1'b0;
        end
    endtask

    // raise sle for four clk periods
    task automatic strobe();
        #(SHIFT_PERIOD / 2) sle = 1'b1;
        wait_clocks(4);
        sle = 1'b0;
    endtask

    task automatic write_code(input logic [4:0] code);
        shift_code(code);
        strobe();
    endtask

    // release reset away from a clk edge, since it is asynchronous
    task automatic reset_pulse();
        #13 rst_n = 1'b0;
        wait_clocks(3);
        #29 rst_n = 1'b1;
    endtask

    // mean output over one ring period of biquad_hq after settling
    task automatic settled_output(output real mean);
        real sum = 0.0;
        repeat (SETTLE_PERIODS) @(negedge clk);
        repeat (MEAN_PERIODS) begin
            @(posedge clk);
            sum += vout;
        end
        mean = sum / MEAN_PERIODS;
    endtask

    task automatic check_output(input int code);
        real output_mean, shift_mv, step_ratio;
        write_code(bits(code));
        check_code($sformatf("tester code %0d before the model", code), bits(code));
        settled_output(output_mean);
        shift_mv = 1e3 * (output_mean - zero_output);
        step_ratio = (output_mean - zero_output) / (code * NOMINAL_STEP);
        $display("trim_reg_tb: code %0d moves the model output by %.3f mV", code, shift_mv);
        check($sformatf("model output at code %0d", code),
              output_mean == output_mean && step_ratio >= STEP_LOW && step_ratio <= STEP_HIGH,
              $sformatf("%.3f mV, %.2f of %0d nominal steps", shift_mv, step_ratio, code));
    endtask

    initial begin
        // reset alone
        $display("trim_reg_tb: reset alone");
        wait_clocks(3);
        check_code("code during reset", 5'b00000);
        #29 rst_n = 1'b1;
        wait_clocks(6);
        reset_unknown_bits = unknown_bits(trim);
        $display("trim_reg_tb: %0d unknown output bits after reset", reset_unknown_bits);
        check_code("code after reset alone", 5'b00000);
        settled_output(zero_output);
        check("model output at code 0", zero_output == zero_output,
              $sformatf("output %f", zero_output));
        $display("trim_reg_tb: model output %.3f mV at code 0", 1e3 * zero_output);

        // nv_valid high before reset is released
        $display("trim_reg_tb: stored code present at reset release");
        #13 rst_n = 1'b0;
        nv_code = bits(9);
        nv_valid = 1'b1;
        wait_clocks(3);
        check_code("code 0 while reset holds a stored code off", 5'b00000);
        #29 rst_n = 1'b1;
        wait_clocks(5);
        check_code("stored code loaded after reset release", bits(9));

        // warm reset with nv_valid still high
        $display("trim_reg_tb: warm reset");
        #13 rst_n = 1'b0;
        #1 check_code("code 0 as soon as reset is asserted", 5'b00000);
        wait_clocks(3);
        #29 rst_n = 1'b1;
        wait_clocks(5);
        check_code("stored code reloaded after a warm reset", bits(9));

        // nv_valid rising after reset release
        $display("trim_reg_tb: stored code arriving after reset release");
        nv_valid = 1'b0;
        reset_pulse();
        wait_clocks(8);
        check_code("code 0 until nv_valid rises", 5'b00000);
        nv_code = bits(-13);
        #17 nv_valid = 1'b1;
        wait_clocks(5);
        check_code("stored code loaded when nv_valid rises", bits(-13));

        // tester write after the stored load
        $display("trim_reg_tb: tester write over a stored code");
        write_code(bits(5));
        wait_clocks(2);
        check_code("tester code replaces the stored code", bits(5));

        // nv_valid toggling after the tester write
        $display("trim_reg_tb: nv_valid toggling after a tester write");
        nv_code = bits(-2);
        nv_valid = 1'b0;
        wait_clocks(5);
        nv_valid = 1'b1;
        wait_clocks(5);
        nv_valid = 1'b0;
        wait_clocks(3);
        nv_valid = 1'b1;
        wait_clocks(5);
        check_code("tester code kept through nv_valid toggles", bits(5));

        // shift with sle held low
        $display("trim_reg_tb: shift with sle low");
        shift_code(bits(-3));
        wait_clocks(5);
        check_code("outputs still while sle is low", bits(5));
        strobe();
        wait_clocks(1);
        check_code("shifted code taken on the next sle", bits(-3));

        // back-to-back tester writes
        $display("trim_reg_tb: back-to-back tester writes");
        write_code(bits(1));
        check_code("first of back-to-back writes", bits(1));
        write_code(bits(15));
        check_code("second of back-to-back writes", bits(15));
        write_code(bits(-15));
        check_code("third of back-to-back writes", bits(-15));
        write_code(bits(-1));
        check_code("fourth of back-to-back writes", bits(-1));

        // sle high through a reset is no write
        $display("trim_reg_tb: sle high across reset release");
        nv_code = bits(6);
        sle = 1'b1;
        reset_pulse();
        wait_clocks(6);
        sle = 1'b0;
        check_code("stored code, not a write, with sle high at reset release", bits(6));

        // model output against the code
        $display("trim_reg_tb: model output against the code");
        write_code(bits(0));
        settled_output(zero_output);
        check_output(1);
        check_output(-1);
        check_output(7);
        check_output(-7);
        check_output(15);
        check_output(-15);

        $display("trim_reg_tb: %0d checks", checks);
        $display("trim_reg_tb summary: failures=%0d reset_unknown_bits=%0d", failures, reset_unknown_bits);
        $finish;
    end

endmodule
