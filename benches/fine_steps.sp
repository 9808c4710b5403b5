* Fine steps through the low half of CLK
* The second slot holds the macro still for up to 1 us after CLK falls, with flip-flops and latches
* waiting on slow nodes. With the long steps that the solver takes there, a kit flip-flop of the
* controller changed state with no clock edge (ff_hot), so this source, on a resistor of its own,
* places a time point every 25 ns for 1.25 us after each falling CLK edge.

Vfine fine_steps 0 pwl(0n 0 25n 1m 50n 0 75n 1m 100n 0 125n 1m 150n 0 175n 1m 200n 0 225n 1m 250n 0
+ 275n 1m 300n 0 325n 1m 350n 0 375n 1m 400n 0 425n 1m 450n 0 475n 1m 500n 0 525n 1m 550n 0 575n 1m
+ 600n 0 625n 1m 650n 0 675n 1m 700n 0 725n 1m 750n 0 775n 1m 800n 0 825n 1m 850n 0 875n 1m 900n 0
+ 925n 1m 950n 0 975n 1m 1000n 0 1025n 1m 1050n 0 1075n 1m 1100n 0 1125n 1m 1150n 0 1175n 1m 1200n 0
+ 1225n 1m 1250n 0 {period} 0) r=0 td={clock_delay+period/2-10n}
Rfine fine_steps 0 1meg
