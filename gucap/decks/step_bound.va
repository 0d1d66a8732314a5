// Step bound over edge windows

`include "disciplines.vams"

module step_bound(control);
    inout control;
    electrical control;
    parameter real fine = 2e-12 from (0:inf);
    parameter real coarse = 5e-12 from (0:inf);

    analog begin
        // hold the step to fine while the control node is high
        $bound_step(V(control) > 0.5 ? fine : coarse);
        I(control) <+ 0;
    end
endmodule
