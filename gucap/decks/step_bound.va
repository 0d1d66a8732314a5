// Step bound over edge windows and holds

`include "disciplines.vams"

module step_bound(control);
    inout control;
    electrical control;
    parameter real fine = 2e-12 from (0:inf);
    parameter real coarse = 5e-12 from (0:inf);
    parameter real hold = 1e-6 from (0:inf);

    analog begin
        // fine while the control node is high, the hold step while it is low, and coarse between
        $bound_step(V(control) > 0.5 ? fine : (V(control) < -0.5 ? hold : coarse));
        I(control) <+ 0;
    end
endmodule
