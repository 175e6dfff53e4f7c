import os
for k in sorted(os.environ):
    if k.startswith("SIGNOFF"):
        print(k, os.environ[k])
print(open(os.environ["SIGNOFF_HEADER"]).read())
print(open(os.environ["SIGNOFF_NETLIST"]).read()[:3000])
