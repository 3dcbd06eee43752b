# Model bench imported another checkout's package

A development script of the model bench, started from build/, stopped with "module 'telsil.model' has no attribute 'ideal_trim'" although the function was in the working tree. Python puts a script's own folder first on its path, not the folder it is started from, so `import telsil` found the copy that `make setup` had installed in editable mode from another checkout of the project. benches/model.py is started the same way (its own folder is benches/), so from any checkout other than the installed one it would have simulated the installed checkout's model code without a word.

benches/model.py now puts the repository root (and benches/, for the loop bench's characterization) at the head of sys.path before it imports anything of the project. benches/loop.py does not do this yet, so in such a checkout it runs the installed copy's telsil.model.
