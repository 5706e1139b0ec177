* DC SWEEP MODE
* An XSPICE bridge watching ground, which never switches. With an event-driven instance in
* the circuit, ngspice warm-starts every DC sweep point from the previous one, where its
* HSPICE mode would solve each point from the initial guess (gmin stepping at most codes,
* about 20 times slower). A bridge on a live node toggles during source stepping and stops
* the operating point with too many analog and event alternations.
.model sweep_bridge adc_bridge (in_low = 0.5 in_high = 0.5 rise_delay = 10p fall_delay = 10p)
asweep [0] [sweep_d] sweep_bridge
