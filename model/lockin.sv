// Signed 1 MHz amplitude of a real signal against the injector, over whole periods.
`timescale 1ns/1ps

module lockin #(
    parameter real FREQUENCY_HZ      = 1.0e6,
    parameter real SAMPLE_NS         = 1.0,
    parameter int  POINTS_PER_PERIOD = 1000  // fit grid
) (
    input  real  signal,     // V
    input  logic inj,        // the injector drive; its rising edge sets the phase
    input  logic enable,     // high over the measure window
    output real  amplitude,  // V, 1 MHz fundamental, signed against the injector
    output real  quadrature, // V, its part a quarter period ahead of the injector
    output logic valid       // high from the end of a window until the next window starts
);

    localparam real PI = 3.14159265358979;

    // Edges up to this fraction of a period outside the window still count,
    // because the measure and injector lines may come from different gates.
    localparam real EDGE_TOLERANCE = 0.02;

    // A failed window reads as a quiet NaN, so amplitude != amplitude marks it.
    localparam logic [63:0] FAILED = 64'h7ff8_0000_0000_0000;

    real period_ns;
    real lead_ns;
    real times[$];
    real values[$];
    real rises[$];
    real falls[$];
    real start_ns;
    real window_quadrature;
    logic open_window;

    initial begin
        period_ns   = 1.0e9 / FREQUENCY_HZ;
        lead_ns     = EDGE_TOLERANCE * period_ns + 2.0 * SAMPLE_NS;
        amplitude   = 0.0;
        quadrature  = 0.0;
        valid       = 1'b0;
        open_window = 1'b0;
    end

    // EDGES
    always @(posedge inj) rises.push_back($realtime);
    always @(negedge inj) falls.push_back($realtime);

    // SAMPLES
    // Taken half a step after each multiple of SAMPLE_NS, clear of the
    // updates of a model that runs on whole steps. Outside a window only
    // the lead before an edge is kept.
    initial begin
        #(SAMPLE_NS / 2.0);
        forever begin
            times.push_back($realtime);
            values.push_back(signal);
            if (!open_window) begin
                while (times.size() > 0 && times[0] < $realtime - lead_ns) begin
                    void'(times.pop_front());
                    void'(values.pop_front());
                end
                while (rises.size() > 0 && rises[0] < $realtime - lead_ns)
                    void'(rises.pop_front());
                while (falls.size() > 0 && falls[0] < $realtime - lead_ns)
                    void'(falls.pop_front());
            end
            #(SAMPLE_NS);
        end
    end

    // WINDOW
    always @(posedge enable) begin
        start_ns    = $realtime;
        open_window = 1'b1;
        valid       = 1'b0;
    end

    always @(negedge enable) begin
        if (open_window) begin
            amplitude   = measure(start_ns, $realtime);
            quadrature  = window_quadrature;
            valid       = 1'b1;
            open_window = 1'b0;
        end
    end

    function automatic real fail(input string reason);
        $error("lockin: %s", reason);
        return $bitstoreal(FAILED);
    endfunction

    // FIT
    // As the project's extractor: offset, slope and the whole periodic part
    // by least squares over whole periods from the first rising edge. The
    // slope is the regression of the period means on time, and the 1 MHz
    // terms are the demodulation of what is left. The in-phase part is
    // returned and the quadrature part left in window_quadrature.
    function automatic real measure(input real start, input real stop);
        real tolerance, first_rise, finish, step, t, value, slope, sum_sin, sum_cos, mid;
        real means[], centres[];
        real top, bottom, mean_of_means;
        int  periods, count, index, rises_in, falls_in;
        bit  found;

        window_quadrature = $bitstoreal(FAILED);
        tolerance = EDGE_TOLERANCE * period_ns;
        if (!(stop > start))
            return fail("window has no length");
        if (times.size() < 2)
            return fail("no samples in the window");

        found = 0;
        foreach (rises[k]) begin
            if (!found && rises[k] >= start - tolerance && rises[k] <= stop) begin
                first_rise  = rises[k];
                found = 1;
            end
        end
        if (!found)
            return fail("no injector rising edge in the window");

        periods = $floor((stop - first_rise) / period_ns + EDGE_TOLERANCE);
        if (periods < 2)
            return fail($sformatf("window of %.1f ns holds fewer than two injector periods", stop - start));
        finish = first_rise + periods * period_ns;
        if (first_rise < times[0] - SAMPLE_NS || finish > times[times.size() - 1] + SAMPLE_NS)
            return fail("window runs past the samples");

        // one rising and one falling edge in every period
        rises_in = 0;
        falls_in = 0;
        foreach (rises[k])
            if (rises[k] >= first_rise - tolerance && rises[k] < finish - tolerance)
                rises_in++;
        foreach (falls[k])
            if (falls[k] >= first_rise - tolerance && falls[k] < finish - tolerance)
                falls_in++;
        if (rises_in != periods || falls_in != periods)
            return fail($sformatf("injector edges do not repeat at %.6g Hz: %0d rising and %0d falling in %0d periods",
                                  FREQUENCY_HZ, rises_in, falls_in, periods));

        // midpoint grid, linear interpolation
        count = periods * POINTS_PER_PERIOD;
        step  = period_ns / POINTS_PER_PERIOD;
        mid   = 0.5 * (first_rise + finish);
        means = new[periods];
        centres = new[periods];
        foreach (means[p]) begin
            means[p]   = 0.0;
            centres[p] = 0.0;
        end
        index = 0;
        for (int i = 0; i < count; i++) begin
            t = first_rise + (i + 0.5) * step;
            while (index < times.size() - 2 && times[index + 1] < t)
                index++;
            value = interpolate(index, t);
            if (value != value)
                return fail("NaN in the signal");
            means[i / POINTS_PER_PERIOD]   += value / POINTS_PER_PERIOD;
            centres[i / POINTS_PER_PERIOD] += (t - mid) / POINTS_PER_PERIOD;
        end

        mean_of_means = 0.0;
        foreach (means[p])
            mean_of_means += means[p] / periods;
        top    = 0.0;
        bottom = 0.0;
        foreach (means[p]) begin
            top    += centres[p] * (means[p] - mean_of_means);
            bottom += centres[p] * centres[p];
        end
        slope = top / bottom;

        sum_sin = 0.0;
        sum_cos = 0.0;
        index   = 0;
        for (int i = 0; i < count; i++) begin
            t = first_rise + (i + 0.5) * step;
            while (index < times.size() - 2 && times[index + 1] < t)
                index++;
            value   = interpolate(index, t) - slope * (t - mid);
            sum_sin += value * $sin(2.0 * PI * (t - first_rise) / period_ns);
            sum_cos += value * $cos(2.0 * PI * (t - first_rise) / period_ns);
        end
        window_quadrature = 2.0 * sum_cos / count;
        return 2.0 * sum_sin / count;
    endfunction

    // Held flat past either end, which the caller allows by one sample at most
    function automatic real interpolate(input int index, input real t);
        real t0, t1;
        t0 = times[index];
        t1 = times[index + 1];
        if (t <= t0)
            return values[index];
        if (t >= t1)
            return values[index + 1];
        return values[index] + (values[index + 1] - values[index]) * (t - t0) / (t1 - t0);
    endfunction

endmodule
