from .flow import main

raise SystemExit(main())
