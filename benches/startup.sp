* Seeded start-up noise across the tank of the oscillator macro

* START-UP NOISE
* White noise over the whole run at the tank's own thermal level, 7.3 pA/rtHz at f0 (.noise of the
* tank at typical, 309 ohm). Gaussian steps held for ts give 2 sigma^2 ts sinc^2(pi f ts), so 50 ps
* steps need sigma = 0.81 uA at 5.1 GHz. Steps of 20 ps cost 30% more time points in the run.
* trrandom repeats with the run's seed, so closed- and open-loop runs see the same noise.
Inoise xosc.tank_p xosc.tank_n trrandom(2 50p 0 0.814u 0)
