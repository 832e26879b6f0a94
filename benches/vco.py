import os
for k,v in os.environ.items():
    if k.startswith("SIGNOFF"): print(k.replace("=",":"), ":", v)
print(open(os.environ["SIGNOFF_HEADER"]).read().replace("=",":"))
print(open(os.environ["SIGNOFF_NETLIST"]).read()[:2000].replace("=",":"))
