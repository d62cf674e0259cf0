// Testbench of the fine bank's unit gating

`timescale 1ps / 1ps

module tb_fine_decode;

    logic [5:0]  fine;
    logic        prop;
    logic [5:3]  coarse;
    logic [26:0] on_units;
    logic [26:0] off_units;
    int          errors = 0;
    int          checked = 0;

    fine_decode dut (
        .fine      (fine),
        .prop      (prop),
        .coarse    (coarse),
        .on_units  (on_units),
        .off_units (off_units)
    );

    // Expected control of unit k, from the bank's unit table
    function automatic logic unit_live(input int k, input logic [5:0] f, input logic p,
                                       input logic [5:3] c);
        if (k <= 5)  return f[k];
        if (k == 6)  return p;
        if (k <= 12) return c[3] & f[k - 7];
        if (k <= 18) return c[4] & f[k - 13];
        if (k == 19) return c[4] & p;
        if (k <= 25) return c[5] & f[k - 20];
        return c[5] & p;
    endfunction

    initial begin
        // Step every fine and prop code under every setting of the coarse bits
        for (int c = 0; c < 8; c++) begin
            for (int code = 0; code < 128; code++) begin
                coarse = 3'(c);
                {prop, fine} = 7'(code);
                #10;
                for (int k = 0; k < 27; k++) begin
                    if (on_units[k] !== unit_live(k, fine, prop, coarse)) begin
                        errors++;
                        if (errors <= 10)
                            $display("FAIL decode: coarse[5:3] %03b prop %0d fine %0d unit %0d on %b",
                                     coarse, prop, fine, k, on_units[k]);
                    end
                    if (off_units[k] !== ~on_units[k]) begin
                        errors++;
                        if (errors <= 10)
                            $display("FAIL decode: unit %0d off is not the complement of on", k);
                    end
                end
                checked++;
            end
        end

        // Show one group of each kind for the log
        coarse = 3'b000; {prop, fine} = 7'b1101101; #10;
        $display("decode: coarse 000 prop 1 fine 45 on %027b", on_units);
        coarse = 3'b110; #10;
        $display("decode: coarse 110 prop 1 fine 45 on %027b", on_units);

        $display("decode: %0d settings checked", checked);
        if (errors == 0 && checked == 1024) $display("PASS decode");
        else $display("FAIL decode with %0d errors", errors);
        $finish(0);
    end

endmodule
