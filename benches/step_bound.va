// Transient step bound

`include "disciplines.vams"

// ngspice holds one step ceiling over a whole transient. This device lowers
// it from fine_from on, through $bound_step, so that a carrier that starts
// late gets its fine step while the run before it steps at the coarser one.
module step_bound(p);
    inout p;
    electrical p;

    (*type="instance"*) parameter real fine_from = 0.0 from [0:inf);
    parameter real fine_step = 20e-12 from (0:inf);
    parameter real coarse_step = 50e-12 from (0:inf);

    analog begin
        I(p) <+ 0.0 * V(p);
        $bound_step($abstime >= fine_from ? fine_step : coarse_step);
    end
endmodule
