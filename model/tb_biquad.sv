// Runs the real-number model on an input record.
//
// Plusargs: +in=FILE, one period a line, "vin1 vin2" (V differential at the end of phi1 and of
// phi2); +out=FILE, where one line a period is written, "vout v1"; the capacitance of each array
// in units, +ca= +k1= +k4= +ce1= +cb= +k5= +k6= +k3= +ce2=; the OTA's +gain= (V/V, 0 for
// infinite), +slew= (V/s, 0 for none) and loop time constants +tau1_int= +tau1_hold= +tau2_int=
// +tau2_hold= (s, 0 for settled); the phase times +t_phi1= +t_phi2= (s). A missing capacitance or
// file ends the run with an error.

module tb_biquad;

    logic clk = 1'b0;
    real vin1 = 0.0, vin2 = 0.0;
    real n_ca, n_k1, n_k4, n_ce1, n_cb, n_k5, n_k6, n_k3, n_ce2;
    real gain = 0.0, slew = 0.0;
    real tau1_int = 0.0, tau1_hold = 0.0, tau2_int = 0.0, tau2_hold = 0.0;
    real t_phi1 = 50e-9, t_phi2 = 50e-9;
    real vout, v1;

    biquad_model dut (.*);

    function automatic real need_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("tb_biquad: error: +%s= is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        string in_path, out_path;
        int fin, fout, read, periods;
        real a, b;

        n_ca = need_real("ca");   n_k1 = need_real("k1");   n_k4 = need_real("k4");
        n_ce1 = need_real("ce1"); n_cb = need_real("cb");   n_k5 = need_real("k5");
        n_k6 = need_real("k6");   n_k3 = need_real("k3");   n_ce2 = need_real("ce2");
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("slew=%f", slew));
        void'($value$plusargs("tau1_int=%f", tau1_int));
        void'($value$plusargs("tau1_hold=%f", tau1_hold));
        void'($value$plusargs("tau2_int=%f", tau2_int));
        void'($value$plusargs("tau2_hold=%f", tau2_hold));
        void'($value$plusargs("t_phi1=%f", t_phi1));
        void'($value$plusargs("t_phi2=%f", t_phi2));
        if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("tb_biquad: error: +in= and +out= are needed");
            $fatal(1);
        end
        fin = $fopen(in_path, "r");
        if (fin == 0) begin
            $display("tb_biquad: error: cannot read %s", in_path);
            $fatal(1);
        end
        fout = $fopen(out_path, "w");
        if (fout == 0) begin
            $display("tb_biquad: error: cannot write %s", out_path);
            $fatal(1);
        end

        periods = 0;
        while (!$feof(fin)) begin
            read = $fscanf(fin, "%f %f\n", a, b);
            if (read != 2) begin
                if ($feof(fin)) break;
                $display("tb_biquad: error: line %0d of %s is not two numbers", periods + 1, in_path);
                $fatal(1);
            end
            vin1 = a;
            vin2 = b;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(fout, "%.12e %.12e\n", vout, v1);
            periods++;
        end
        $fclose(fin);
        $fclose(fout);
        $display("tb_biquad: %0d periods", periods);
        $finish;
    end

endmodule
