made-up run

| group | checks | CPU s | share |
|---|---:|---:|---:|
| register-file extracted pattern transients | 1 | 300 | 66.7 % |
| register-file layouts and sign-off | 1 | 100 | 22.2 % |
| read-stack planted faults | 1 | 50 | 11.1 % |
| everything else | 1 | 0 | 0.0 % |
| **all** | 4 | **450** | |

wall 300 s (5.0 min) with 2 jobs; CPU 450 s (at least 3.8 min on 2 cores)
