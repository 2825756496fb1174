* ============================================================================
* cpu.inc  -  CPU seconds of the run, for the run-time table
* ============================================================================
* Included after a deck's last control block. $$ is ngspice's own process
* id, so this reads the simulator's user and system time from /proc.

.control
shell python3 -c "import os; print(); f = open('/proc/$$/stat').read().split(); print('cpu_s', chr(61), (int(f[13]) + int(f[14]))/os.sysconf('SC_CLK_TCK'))"
.endc
