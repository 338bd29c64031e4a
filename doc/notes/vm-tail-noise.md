# vm: split tails make tail noise differential

Seen: noise current into out, ppf + vm, 64 pA/sqrt(Hz) as i(out_p) - i(out_n) at 915 MHz, at
code 0 and at full code alike (vm_tt .noise, tt). At code 0 no gate noise reaches out, so this
is the array itself.

Cause: each sink feeds one source node; with R_deg large against 1/gm about 0.64 of its noise
current appears differentially at out. The sinks run at Vdsat ~0.17 V (moderate inversion,
high gm/I) to fit the stack.

Fix: not made here. Against an LNA Norton noise of order 40 pA/sqrt(Hz) differential (an estimate: G_m 55 mS,
gamma 1; not simulated here) this is
far over the 25% share; options are tails at higher overdrive (needs headroom the 1.2 V stack
lacks) or source-degenerated tails.
