import os, sys
for k, v in sorted(os.environ.items()):
    print(k, "=>", v[:200])
sys.exit(1)
