* -----------------------------------------------------------------------------
* photodiode.spice -- bench photodiode: kit junction and photocurrent
* -----------------------------------------------------------------------------
* Included by the column-level benches. Strip k's light (k = 1 ..) falls in
* the window from clock 26 to clock 52 of strip k-1, when no row is read, so
* the photodiode stands still while it is sampled. Strip 0's light falls
* inside its own clock 0, after the idle reset lets go and before the first
* row is selected, so the first strip need not be dark. The deck defines tclk,
* tstrip, tstart and the light of each strip as a target column difference.
* The current assumes 18 fF at the node and a follower gain of 0.8, scaled
* by process so that the 0.34 V fit strip gives about 0.34 V on the column
* at the three corners (scales from the column-line record at each). The
* process is read from the kit's threshold shift of the follower's device,
* so a crossed corner keeps its process's light whatever its supply.

.param tedge      = 1n
.param window     = {26*tclk}
.param first      = {0.6*tclk}
.param pd_farads  = 18f
.param follower   = 0.8
.param shift      = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
.param light      = {shift > 0.01 ? 1.0 : (shift < -0.01 ? 0.766 : 0.893)}

.subckt photodiode PD VSS d0=0 d1=0 d2=0 d3=0 d4=0 d5=0
XJUNCTION VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
IPHOTO PD VSS pwl(
+ 0                                 0
+ {tstart+0.2*tclk}                 0 {tstart+0.2*tclk+tedge}         {d0*light*pd_farads/follower/first}
+ {tstart+0.2*tclk+first}           {d0*light*pd_farads/follower/first}     {tstart+0.2*tclk+first+tedge} 0
+ {tstart+0*tstrip+window}          0 {tstart+0*tstrip+window+tedge}  {d1*light*pd_farads/follower/window}
+ {tstart+0*tstrip+2*window}        {d1*light*pd_farads/follower/window}    {tstart+0*tstrip+2*window+tedge} 0
+ {tstart+1*tstrip+window}          0 {tstart+1*tstrip+window+tedge}  {d2*light*pd_farads/follower/window}
+ {tstart+1*tstrip+2*window}        {d2*light*pd_farads/follower/window}    {tstart+1*tstrip+2*window+tedge} 0
+ {tstart+2*tstrip+window}          0 {tstart+2*tstrip+window+tedge}  {d3*light*pd_farads/follower/window}
+ {tstart+2*tstrip+2*window}        {d3*light*pd_farads/follower/window}    {tstart+2*tstrip+2*window+tedge} 0
+ {tstart+3*tstrip+window}          0 {tstart+3*tstrip+window+tedge}  {d4*light*pd_farads/follower/window}
+ {tstart+3*tstrip+2*window}        {d4*light*pd_farads/follower/window}    {tstart+3*tstrip+2*window+tedge} 0
+ {tstart+4*tstrip+window}          0 {tstart+4*tstrip+window+tedge}  {d5*light*pd_farads/follower/window}
+ {tstart+4*tstrip+2*window}        {d5*light*pd_farads/follower/window}    {tstart+4*tstrip+2*window+tedge} 0 )
.ends photodiode
