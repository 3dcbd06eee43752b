# Block decks run at nice 10

The dco, output, dll and arbiter decks are off the loop bench's chain, which sets the length of the sign-off. Each one lowers its own ngspice process to nice 10 as the first step of its .control block, so the loop bench's runs take a core first when the machine is full:

```
shell renice -n 10 -p ${PPID}
```

ngspice runs a `shell` line through system(), so /bin/sh (dash) is a child of ngspice and its PPID is the ngspice process. util-linux renice 2.41 sets the nice value rather than adding to it, so a second call leaves it at 10. In the dco deck the line sits in the branch that the pull circuit's second pass skips. While the arbiter, output, dll and dco benches ran under `signoff sim` at tt, ps showed each of their ngspice processes at NI 10. The line costs nothing measurable.

## Hazards in the shell line

ngspice substitutes variables in a `shell` line before sh sees it:
- `$PPID` fails, since ngspice looks for its own variable of that name, then for an environment variable, and drops the word.
- `$$` gives the ngspice process's own id in some places and a bare `$` in others.
- A word that starts with `>` is ngspice's own redirection and never reaches sh, and `1>/dev/null` is split into `1` and a redirection, so renice receives process 1 as its target.

A `$` followed by `{` passes through unchanged, so `${PPID}` reaches sh. renice's one line of output ("old priority 0, new priority 10") stays in the run's log, where it is not a figure.
